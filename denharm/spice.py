import os
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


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
