from arnica.errors import ArnicaError

# model sections of the kit's corner libraries
CORNERS = {
    "tt": {"cornerMOSlv.lib": "mos_tt", "cornerMOShv.lib": "mos_tt", "cornerRES.lib": "res_typ", "cornerCAP.lib": "cap_typ"},
    "ss": {"cornerMOSlv.lib": "mos_ss", "cornerMOShv.lib": "mos_ss", "cornerRES.lib": "res_wcs", "cornerCAP.lib": "cap_wcs"},
    "ff": {"cornerMOSlv.lib": "mos_ff", "cornerMOShv.lib": "mos_ff", "cornerRES.lib": "res_bcs", "cornerCAP.lib": "cap_bcs"},
}
TEMPS_C = (-40, 27, 125)
POINTS = tuple((c, t) for c in ("tt", "ss", "ff") for t in TEMPS_C)


def point_name(corner, temp):
    """The name of a corner and temperature in file names, such as tt_27 or ss_m40."""
    if corner not in CORNERS:
        raise ArnicaError(f"corner {corner!r} is none of {', '.join(CORNERS)}")
    return f"{corner}_{'m' if temp < 0 else ''}{abs(temp):g}"
