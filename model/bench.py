#!/usr/bin/env python3
"""The model bench: block simulations at one corner give the model's parameters, then the model and
a short whole-channel run give the read gain. Run by signoff as the command of bench model."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from model import decks, parameters  # noqa: E402

# the lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                     r"no such vector|Transient op finished|failed!|Unable to open|Undefined parameter", re.M)


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def deck_text(title, body, place):
    return "\n".join([f"weirpipe model bench: {title}", f".include {place['SIGNOFF_HEADER']}",
                      f".include {place['SIGNOFF_NETLIST']}", body, ".end", ""])


def simulate(name, text, folder):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    result = log.read_text(errors="replace")
    failure = FAILURE.search(result)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise BenchError(f"ngspice run {name} failed ({reason}); see {log}")
    return result


def channel_body():
    shared = (ROOT / "benches/channel.spice").read_text().replace("$ROOT", str(ROOT))
    return shared + (ROOT / "benches/model_channel.spice").read_text()


def run_model(params, folder):
    binary = folder / "gain_tb.vvp"
    compile_log = subprocess.run(
        ["iverilog", "-g2012", f'-DWEIRPIPE_PARAMS="{params}"', "-o", str(binary),
         str(ROOT / "model/weirpipe.sv"), str(ROOT / "model/gain_tb.sv")],
        capture_output=True, text=True)
    if compile_log.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_log.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "ERROR" in run.stdout + run.stderr:
        raise BenchError(f"the model run failed; see {folder / 'model.log'}")
    return run.stdout


def main():
    place = environment()
    folder = Path(place["SIGNOFF_DIR"])
    corner = place["SIGNOFF_CORNER"]

    # blocks
    logs = {}
    blocks = {"storage": ("storage cells, read charge and pedestal", decks.storage_deck()),
              "hold": ("storage cells, droop", decks.hold_deck()),
              "driver": ("write driver", (ROOT / "benches/model_driver.spice").read_text()),
              "amplifier": ("charge amplifier and follower", (ROOT / "benches/model_amp.spice").read_text())}
    for name, (title, body) in blocks.items():
        logs[name] = simulate(name, deck_text(title, body, place), folder)
    values = {"storage": parameters.storage(logs["storage"], logs["hold"]),
              "driver": parameters.driver(logs["driver"]),
              "amplifier": parameters.amplifier(logs["amplifier"])}

    # parameters, here and where the long records look for them
    source = "blocks on the extracted cell_row"
    text = parameters.include(values, corner, source)
    params = folder / "weirpipe_params.svh"
    params.write_text(text)
    record_folder = Path("build/model") / corner
    record_folder.mkdir(parents=True, exist_ok=True)
    (record_folder / "weirpipe_params.svh").write_text(text)

    # model, then transistors
    model_gain = parameters.read_gain(run_model(params, folder), "model_read")
    transistor_gain = parameters.read_gain(simulate("channel", deck_text("whole channel", channel_body(), place), folder),
                                           "channel_read")

    amplifier, storage = values["amplifier"], values["storage"]
    figures = {
        "gain_error_pct": parameters.gain_error_pct(model_gain, transistor_gain),
        "model_read_gain": abs(model_gain),
        "transistor_read_gain": abs(transistor_gain),
        "feedback_cap_ff": amplifier["feedback_cap_f"] * 1e15,
        "amp_gain_db": 20 * math.log10(amplifier["gain"]),
        "read_tau_ns": amplifier["tau_ns"],
        "aout_reset_offset_mv": amplifier["aout_reset_offset_v"] * 1e3,
        "follower_gain": amplifier["follower"][1],
        "cell_cap_low_ff": storage["cap_f"][1] * 1e15,
        "cell_cap_high_ff": storage["cap_f"][-2] * 1e15,
        "pedestal_low_mv": storage["pedestal_v"][0][0] * 1e3,
        "pedestal_high_mv": storage["pedestal_v"][0][1] * 1e3,
        "driver_offset_mid_mv": values["driver"]["offset_v"][2.1] * 1e3,
    }
    (record_folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        sys.exit(f"model bench: {error}")
