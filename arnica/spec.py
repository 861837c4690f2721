import math
from pathlib import Path

from arnica.errors import ArnicaError, read_toml
from arnica.kits import find_kit, kit_names

NUMBER = "number"
TEXT = "text"

TRANSISTOR = {"model": TEXT, "l_um": NUMBER}
PASSIVE = {"model": TEXT}

SCHEMA = {
    "kit": TEXT,
    "frequency_hz": NUMBER,
    "supply": {"vdd_min_v": NUMBER, "vdd_max_v": NUMBER, "vddl_v": NUMBER, "vcas_v": NUMBER},
    "target": {"pout_dbm": NUMBER, "drain_eff_pct": NUMBER, "pout_min_dbm": NUMBER, "drain_eff_min_pct": NUMBER,
               "drive_max_pct": NUMBER, "peak_factor_max": NUMBER},
    "load": {"resistance_ohm": NUMBER, "q": NUMBER},
    "ratings": {
        "lv_v": NUMBER,
        "hv_v": NUMBER,
        "mim_v": NUMBER,
        "thick_oxide_min_l_um": {"nmos": NUMBER, "pmos": NUMBER},
    },
    "devices": {
        "switch": TRANSISTOR,
        "cascode": TRANSISTOR,
        "chain_nmos": TRANSISTOR,
        "chain_pmos": TRANSISTOR,
        "resistor": PASSIVE,
        "capacitor": PASSIVE,
    },
}

ROLE_KINDS = {
    "switch": "nmos",
    "cascode": "nmos",
    "chain_nmos": "nmos",
    "chain_pmos": "pmos",
    "resistor": "resistor",
    "capacitor": "capacitor",
}

POSITIVE = [
    "frequency_hz",
    "supply.vdd_min_v",
    "supply.vdd_max_v",
    "supply.vddl_v",
    "supply.vcas_v",
    "target.peak_factor_max",
    "target.drive_max_pct",
    "load.resistance_ohm",
    "load.q",
    "ratings.lv_v",
    "ratings.hv_v",
    "ratings.mim_v",
]


class SpecError(ArnicaError):
    def __init__(self, path, key, text):
        super().__init__(f"{path}: {key}: {text}")
        self.key = key


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_shape(path, table, schema, prefix=""):
    for key in table:
        if key not in schema:
            raise SpecError(path, prefix + key, "unknown key")

    for key, expected in schema.items():
        dotted = prefix + key
        if key not in table:
            raise SpecError(path, dotted, "missing")
        value = table[key]
        if isinstance(expected, dict):
            if not isinstance(value, dict):
                raise SpecError(path, dotted, f"expected a table, found {value!r}")
            _check_shape(path, value, expected, dotted + ".")
        elif expected == NUMBER and not _is_number(value):
            raise SpecError(path, dotted, f"expected a finite number, found {value!r}")
        elif expected == TEXT and not isinstance(value, str):
            raise SpecError(path, dotted, f"expected a string, found {value!r}")


def _get(spec, dotted):
    value = spec
    for part in dotted.split("."):
        value = value[part]
    return value


def _check_values(path, spec, kit):
    # positive quantities
    for key in POSITIVE:
        if _get(spec, key) <= 0:
            raise SpecError(path, key, f"must be positive, found {_get(spec, key):g}")

    # supply range
    supply = spec["supply"]
    if supply["vdd_min_v"] >= supply["vdd_max_v"]:
        raise SpecError(path, "supply.vdd_min_v",
                        f"{supply['vdd_min_v']:g} V is not below supply.vdd_max_v ({supply['vdd_max_v']:g} V)")

    for key in ("drain_eff_pct", "drain_eff_min_pct"):
        efficiency = spec["target"][key]
        if not 0 < efficiency <= 100:
            raise SpecError(path, f"target.{key}", f"must be above 0 and at most 100, found {efficiency:g}")

    # ratings against the kit
    ratings = spec["ratings"]
    for key, limit in (("lv_v", kit.thin_oxide_v), ("hv_v", kit.thick_oxide_v), ("mim_v", kit.mim_v)):
        if ratings[key] > limit:
            raise SpecError(path, f"ratings.{key}",
                            f"{ratings[key]:g} V exceeds the {limit:g} V that {kit.name} rates")
    for kind, length in ratings["thick_oxide_min_l_um"].items():
        rated = kit.thick_oxide_min_l_um(kind)
        if rated is not None and length < rated:
            raise SpecError(path, f"ratings.thick_oxide_min_l_um.{kind}",
                            f"{length:g} um is below {rated:g} um, the shortest thick-oxide {kind} gate "
                            f"at which {kit.name} rates {kit.thick_oxide_v:g} V")

    # devices
    for role, entry in spec["devices"].items():
        key = f"devices.{role}"
        device = kit.devices.get(entry["model"])
        if device is None:
            raise SpecError(path, key + ".model",
                            f"{entry['model']!r} is not among the {kit.name} devices that arnica knows "
                            f"({', '.join(sorted(kit.devices))})")
        if device.kind != ROLE_KINDS[role]:
            raise SpecError(path, key + ".model",
                            f"{entry['model']} is a {device.kind}, not the {ROLE_KINDS[role]} that this role takes")
        if "l_um" not in entry:
            continue

        length = entry["l_um"]
        if length < device.min_l_um:
            raise SpecError(path, key + ".l_um",
                            f"{length:g} um is below the {device.min_l_um:g} um drawn minimum "
                            f"of {entry['model']} in {kit.name}")
        if device.thick_oxide:
            rated = ratings["thick_oxide_min_l_um"][device.kind]
            if length < rated:
                raise SpecError(path, key + ".l_um",
                                f"{length:g} um is below {rated:g} um, the shortest gate at which {entry['model']} "
                                f"is rated for {kit.thick_oxide_v:g} V (ratings.thick_oxide_min_l_um.{device.kind})")


def load_spec(path):
    path = Path(path)
    spec = read_toml(path, "specification")

    _check_shape(path, spec, SCHEMA)

    kit = find_kit(spec["kit"])
    if kit is None:
        raise SpecError(path, "kit", f"unknown kit {spec['kit']!r} (supported: {', '.join(kit_names())})")

    _check_values(path, spec, kit)
    return spec


def add_arguments(parser):
    parser.add_argument("spec", metavar="SPEC", help="specification file (TOML)")


def run(args):
    load_spec(args.spec)
    print(f"{args.spec}: valid")
    return 0
