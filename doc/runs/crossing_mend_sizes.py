import re
import sys
from pathlib import Path

source, target = Path(sys.argv[1]), Path(sys.argv[2])
text = source.read_text()
for argument in sys.argv[3:]:
    devices, _, settings = argument.partition(":")
    pairs = dict(item.split("=") for item in settings.split(","))
    for device in devices.split(","):
        block = re.search(rf"^\[device\.{device}\].*?(?=^\[|\Z)", text, re.MULTILINE | re.DOTALL)
        if block is None:
            raise SystemExit(f"{source}: no [device.{device}]")
        body = block[0]
        fingers = int(re.search(r"^fingers = (\d+)", body, re.MULTILINE)[1])
        width = float(pairs.get("fw", re.search(r"^finger_width = (\S+)", body, re.MULTILINE)[1]))
        new = re.sub(r"^finger_width = \S+", f"finger_width = {width:g}", body, flags=re.MULTILINE)
        new = re.sub(r"^w = \S+", f"w = {round(width * fingers, 4):g}", new, flags=re.MULTILINE)
        if "l" in pairs:
            new = re.sub(r"^l = \S+", f"l = {pairs['l']}", new, flags=re.MULTILINE)
        text = text.replace(body, new)
target.parent.mkdir(parents=True, exist_ok=True)
target.write_text(text)
