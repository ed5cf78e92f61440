"""Run ngspice on the SG13G2 models at the locked corners."""

import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "weirpipe.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SpiceError(f"PDK_ROOT does not hold {MODELS}")
    return root


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = table.get("corner", [])
    if not found:
        raise SpiceError(f"{path} has no [[corner]]")
    return {corner["name"]: corner for corner in found}


def header(corner):
    process = corner["process"]
    diode = process if process in ("tt", "ss", "ff") else "tt"
    passive = {"res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ"}
    for kind in passive:
        if kind in corner:
            passive[kind] = f"{kind}_{corner[kind]}"
    models = f"{pdk_root()}/{MODELS}"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib {passive['res']}",
        f".lib {models}/cornerCAP.lib {passive['cap']}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def run(deck, outputs=(), folder=None):
    """Run one deck in batch mode; return what it printed and the files it wrote."""
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(folder or scratch)
        work.mkdir(parents=True, exist_ok=True)
        osdi = sorted(Path(pdk_root(), OSDI).glob("*.osdi"))
        init = ["set ngbehavior=hsa", "set num_threads=1"] + [f"osdi '{path}'" for path in osdi]
        (work / ".spiceinit").write_text("\n".join(init) + "\n")
        (work / "deck.sp").write_text(deck)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(work))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env,
                              capture_output=True, text=True, timeout=600)
        text = done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
            raise SpiceError(text[-2000:])
        files = {}
        for name in outputs:
            path = work / name
            if not path.is_file():
                raise SpiceError(f"the deck wrote no {name}")
            files[name] = path.read_text()
        return text, files


def read_columns(text):
    """Columns of a file that wrdata wrote with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError("the table is empty")
    names, rows = lines[0], lines[1:]
    try:
        values = [[float(value) for value in row] for row in rows]
    except ValueError as error:
        raise SpiceError(f"unreadable number: {error}") from None
    if any(len(row) != len(names) for row in values):
        raise SpiceError("a row has the wrong number of columns")
    return {name: [row[index] for row in values] for index, name in enumerate(names)}
