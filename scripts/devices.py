"""Kit device lines with junction areas, for the netlist generators."""

# source and drain extensions of the kit's sg13_hv devices, um
END_EXTENSION = 0.34
INNER_EXTENSION = 0.38


def nmos_hv(width, fingers, length=0.45):
    """sg13_hv_nmos of total width (um) in fingers, drains inside for an even count."""
    finger = width / fingers
    if fingers % 2:
        area = finger * (END_EXTENSION + (fingers - 1) / 2 * INNER_EXTENSION)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + END_EXTENSION + (fingers - 1) / 2 * INNER_EXTENSION)
        junctions = f"ad={area:.3g}p as={area:.3g}p pd={perimeter:.3g}u ps={perimeter:.3g}u"
    else:
        inner = max(fingers - 2, 0) / 2
        drain_area = finger * INNER_EXTENSION / 2 * fingers
        source_area = finger * (2 * END_EXTENSION + inner * INNER_EXTENSION)
        drain_perimeter = (finger + INNER_EXTENSION) * fingers
        source_perimeter = 2 * (finger * (2 + inner) + 2 * END_EXTENSION + inner * INNER_EXTENSION)
        junctions = (f"ad={drain_area:.3g}p as={source_area:.3g}p "
                     f"pd={drain_perimeter:.3g}u ps={source_perimeter:.3g}u")
    return f"sg13_hv_nmos w={width:g}u l={length:g}u ng={fingers} {junctions}"
