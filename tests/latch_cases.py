"""The derate test cases with DHLx1 built directly at the aged corner only, as CI builds it."""

DFF = "DFFHQNx1_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
NO_BASE = "no base corner in this scenario: characterised directly at tt_0p70v_125c_1e8s"


def with_latch(text: str) -> str:
    """The library with a copy of the test inverter named as the CI latch, which the fresh test library lacks."""
    start, end = text.index("  cell (TESTINVx1) {"), text.rindex("}")
    return text[:end] + text[start:end].replace("cell (TESTINVx1)", f"cell ({LATCH})") + "}\n"


def latch_scenario(text: str) -> str:
    """The test scenario with the latch among its cells, built directly at the aged corner."""
    text = text.replace(f'cells = ["{DFF}"]', f'cells = ["{DFF}", "{LATCH}"]')
    text = text.replace('"SDFHx1_ASAP7_75t_R"]', f'"SDFHx1_ASAP7_75t_R", "{LATCH}"]')
    text = text.replace(f'cells = {{ {DFF} = "fit" }}', f'cells = {{ {DFF} = "fit", {LATCH} = "direct" }}')
    assert text.count(LATCH) == 3
    return text
