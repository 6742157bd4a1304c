"""Rewrite a SPICE schematic of kit devices as the CDL that the kit's KLayout LVS deck reads."""

import re
import sys

LETTERS = {"sg13_hv_nmos": "M", "sg13_lv_nmos": "M", "sg13_hv_pmos": "M", "sg13_lv_pmos": "M",
           "rppd": "R", "rhigh": "R", "rsil": "R", "cap_cmim": "C", "isolbox": "D"}


def convert(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        words = line.split()
        if words and words[0][0] in "xX":
            model = next((word for word in words[1:] if "=" not in word and word.lower() in LETTERS), None)
            if model is None:
                raise ValueError(f"no kit device in '{line}'")
            line = LETTERS[model.lower()] + words[0][1:] + " " + " ".join(words[1:])
        lines.append(line)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("no .subckt")
    return "\n".join(lines) + "\n"


def main(argv=None):
    source, target = (argv or sys.argv[1:])[:2]
    try:
        with open(source) as file:
            text = convert(file.read())
    except (OSError, ValueError) as error:
        print(f"kit_cdl: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as file:
        file.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
