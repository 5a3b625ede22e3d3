from pathlib import Path

HERE = Path(__file__).parent
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
DRAWN_OHMS = 8532.43      # Rs as drawn, the value that the poly_resistor bench is rendered against


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")


# PAIR WITH ONE MORE FINGER ON ONE SIDE
for strong, weak, side in (("M1", "M2", "inp"), ("M2", "M1", "inn")):
    lines = [f"* Stand-in for pair_nmos with 9 fingers of {strong} against 8 of {weak}, W = 2.5 um, L = 1 um.",
             "* Typed out by make_primitive_standins.py beside it.",
             ".subckt pair_nmos a b inp inn t vss"]
    for device, drain, gate in (("M1", "a", "inp"), ("M2", "b", "inn")):
        for finger in range(9 if device == strong else 8):
            lines.append(f"X{device}_{finger} {drain} {gate} t vss {NFET} W=2.5 L=1")
    lines.append(".ends pair_nmos")
    write(f"pair_strong_{side}.spice", lines)

# RESISTORS JUST PAST THE POLY_RESISTANCE ROW
for name, factor in (("high", 1.31), ("low", 0.69)):
    write(f"poly_standin_{name}.spice", [
        f"* Stand-in for poly_resistor at {factor} times the drawn {DRAWN_OHMS} ohm, an ideal resistor for the bench's test only.",
        "* Typed out by make_primitive_standins.py beside it.",
        ".subckt poly_resistor vo vout vss",
        f"rstandin vo vout {DRAWN_OHMS * factor:.6g}",
        ".ends poly_resistor",
    ])
