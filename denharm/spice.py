import os
import re
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CODES_FILE = Path(__file__).resolve().parent.parent / "trim/codes.sp"
CODE_NAMES = {0: "trim_code_typical", 1: "trim_code_slow", 2: "trim_code_fast"}  # by process_index


def spice_init():
    """The .spiceinit of a bench run folder: one thread, and the kit's compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    kit_init = (PDK / "libs.tech/ngspice/.spiceinit").read_text()
    for line in kit_init.splitlines():
        if line.strip().startswith("osdi"):
            path = line.split(None, 1)[1].strip().strip("'\"")
            path = path.replace("$PDK_ROOT/$PDK", str(PDK)).replace("$PDK_ROOT", str(PDK.parent))
            lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def trim_code(process_index, path=CODES_FILE):
    """The trim code that trim/codes.sp gives the process corner of this process_index."""
    found = re.search(rf"^\.param\s+{CODE_NAMES[process_index]}\s*=\s*(\d+)\s*$", Path(path).read_text(), re.M)
    if not found:
        raise ValueError(f"{path} holds no {CODE_NAMES[process_index]}")
    return int(found.group(1))
