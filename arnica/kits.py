from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    kind: str
    oxide: str | None = None
    rating_v: float | None = None
    min_l_um: float | None = None
    rated_min_l_um: float | None = None

    @property
    def thick_oxide(self):
        return self.oxide == "thick"


@dataclass(frozen=True)
class Kit:
    name: str
    thin_oxide_v: float
    thick_oxide_v: float
    mim_v: float
    devices: dict

    def thick_oxide_min_l_um(self, kind):
        lengths = [device.rated_min_l_um for device in self.devices.values()
                   if device.thick_oxide and device.kind == kind]
        return max(lengths) if lengths else None


# ratings from the SG13G2 Process Specification, sections 2.1, 2.2, 2.4 and 2.5,
# drawn minimum lengths from the SG13G2 Layout Rules, rules Gat.a1 to Gat.a4
SG13G2_THIN_V = 1.65
SG13G2_THICK_V = 3.3

# The kit states no working voltage for the MIM capacitor, only a breakdown
# voltage of at least 15 V (section 2.12); the sign-off limits use that minimum.
SG13G2_MIM_V = 15.0

KITS = {
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        thin_oxide_v=SG13G2_THIN_V,
        thick_oxide_v=SG13G2_THICK_V,
        mim_v=SG13G2_MIM_V,
        devices={
            "sg13_lv_nmos": Device("nmos", "thin", SG13G2_THIN_V, min_l_um=0.13),
            "sg13_lv_pmos": Device("pmos", "thin", SG13G2_THIN_V, min_l_um=0.13),
            "sg13_hv_nmos": Device("nmos", "thick", SG13G2_THICK_V, min_l_um=0.45, rated_min_l_um=0.6),
            "sg13_hv_pmos": Device("pmos", "thick", SG13G2_THICK_V, min_l_um=0.40, rated_min_l_um=0.5),
            "rppd": Device("resistor"),
            "cap_cmim": Device("capacitor", rating_v=SG13G2_MIM_V),
        },
    ),
}


def kit_names():
    return sorted(KITS)


def find_kit(name):
    return KITS.get(name)
