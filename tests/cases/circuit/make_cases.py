from pathlib import Path

# Each bad record is base.toml with one edit.
HERE = Path(__file__).parent
CASES = {
    "nokit": ('kit = "sky130"', 'kit = "nokit"'),
    "negative_current": ("id_ua = 2.5", "id_ua = -2.5"),
    "zero_current": ("id_ua = 2.5", "id_ua = 0.0"),
    "missing_length": ("w = 10.0\nl = 1.0\n", "w = 10.0\n"),
    "odd_fingers": ("w = 10.0\nl = 1.0\nfinger_w = 5.0\nid_ua", "w = 15.0\nl = 1.0\nfinger_w = 5.0\nid_ua"),
    "resistor_as_transistor": ('kind = "pmos"', 'kind = "res_high_po"'),
    "not_toml": ("cl_pf = 2.0\n", "cl_pf = 2.0\n[[[broken\n"),
    "stray_port": ('"out", "in"]', '"out", "in", "stray"]'),
}


def main():
    base = (HERE / "base.toml").read_text()
    body = base.split("\n", 1)[1]
    for name, (old, new) in CASES.items():
        assert old in body, name
        text = f"# Written by make_cases.py: base.toml with one edit ({name.replace('_', ' ')}).\n"
        (HERE / f"{name}.toml").write_text(text + body.replace(old, new, 1))


if __name__ == "__main__":
    main()
