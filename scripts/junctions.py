"""Junction areas and perimeters of a kit MOS, by the kit's own formula (sg13g2_moslv_mod.lib)."""

Z1, Z2 = 0.34, 0.38  # um, end and shared diffusion lengths


def junction_areas(w, ng):
    """(as, ad, ps, pd) in um2 and um for a total width w in um split into ng fingers."""
    wf = w / ng
    if ng % 2:
        area = wf * (Z1 + (ng - 1) / 2 * Z2)
        perimeter = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    source_area = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    drain_area = wf * Z2 / 2 * ng
    source_perimeter = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    drain_perimeter = (wf + Z2) * ng
    return source_area, drain_area, source_perimeter, drain_perimeter
