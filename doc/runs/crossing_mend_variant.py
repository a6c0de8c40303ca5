import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X(\w+)\s.*?)\bw=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=(\d+)\s*$", re.IGNORECASE)


def changes(arguments):
    """{device: {key: value}} from arguments such as MGL1,MGK1:fw=2,ng=2 (finger width and
    length in um)."""
    found = {}
    for argument in arguments:
        devices, _, settings = argument.partition(":")
        items = [item.split("=") for item in settings.split(",")]
        pairs = dict(item for item in items if len(item) == 2)
        if not devices or len(pairs) != len(items) or set(pairs) - {"fw", "ng", "l"}:
            raise SystemExit(f"can't read {argument!r}; write DEVICE,DEVICE:fw=X,ng=N,l=Y")
        for device in devices.upper().split(","):
            found.setdefault(device, {}).update({key: float(value) for key, value in pairs.items()})
    return found


def apply(text, wanted):
    lines, left = [], dict(wanted)
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and match[2].upper() in wanted:
            setting = left.pop(match[2].upper())
            fingers = int(setting.get("ng", match[5]))
            width = setting.get("fw", float(match[3]) / int(match[5]))
            length = setting.get("l", float(match[4]))
            line = f"{match[1]}w={width * fingers:.6g}u l={length:.6g}u ng={fingers}"
        lines.append(line)
    if left:
        raise SystemExit(f"no device {', '.join(sorted(left))} in the netlist")
    lines.insert(1, "* variant: " + " ".join(sys.argv[3:]))
    return "\n".join(lines) + "\n"


source, target = Path(sys.argv[1]), Path(sys.argv[2])
target.parent.mkdir(parents=True, exist_ok=True)
target.write_text(apply(source.read_text(), changes(sys.argv[3:])))
