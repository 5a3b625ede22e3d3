from pathlib import Path

MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
lines = [
    "* Stand-in for mirror_nmos with ratio errors just past the mirror_ratio row.",
    "* Typed out by make_mirror_standin.py beside it.",
    ".subckt mirror_nmos nb t d vo vss",
]
# MB and MT as drawn, with one more finger of MT
for finger in range(2):
    lines.append(f"XMB_{finger} nb nb vss vss {MODEL} W=10 L=8")
for finger in range(41):
    lines.append(f"XMT_{finger} t nb vss vss {MODEL} W=10 L=8")
# M5 and M6 in fingers of their row, 41 against 40; one more finger on the four drawn would read -20 %
for finger in range(41):
    lines.append(f"XM5_{finger} d d vss vss {MODEL} W=2.5 L=1")
for finger in range(40):
    lines.append(f"XM6_{finger} vo d vss vss {MODEL} W=2.5 L=1")
lines.append(".ends mirror_nmos")
Path(__file__).with_name("mirror_standin.spice").write_text("\n".join(lines) + "\n")
