"""lim_amp's hand-calculation and leakage runs: every deck of doc/runs/lim_amp at its corners, into build/lim_amp_hand (`make lim-amp-hand`).

Each run has its own folder, OUT/RUN_CORNER, holding the corner's model header (gauge.kit.model_header),
a cells.spice that includes the committed cells of cells/ where they stand (or a variant generated from
them: with diffusion, or with plain resistors), and ngspice's log, run.log; the deck is read from this
folder. The scripts here then sum the logs into OUT/*.txt.
"""

import argparse
import dataclasses
import hashlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gauge import kit
from gauge.design import stage

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
CELLS = ("lim_stage", "s1_stage", "offset_loop", "lim_bias", "lim_amp")
NGSPICE_AT_ONCE = 3             # the machine is shared: three ngspice processes, one thread each
# as signoff writes it for its runs: the kit's models parse in HSPICE mode
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# (run, deck, corners, cells): cells "committed" includes cells/*.spice, "diffusion" the copy of
# add_diffusion.py, "plain_res" the copy of plain_resistors.py at the run's corner. fs_85c is the fs
# process at 1.2 V and 85 C, the industrial range's hot end (not a corner of the specification).
RUNS = (
    ("hand", "hand", ("tt", "fs", "ss_hot", "ff_cold", "sf", "fs_85c"), "committed"),
    ("noise_split", "noise_split", ("tt",), "committed"),
    ("noise_split_plain", "noise_split", ("tt",), "plain_res"),
    ("res_noise", "res_noise", ("tt",), "committed"),
    ("mim", "mim", ("tt",), "committed"),
    ("leak", "leak", ("tt", "ss_hot", "fs_85c"), "diffusion"),
    ("off", "off", ("tt", "ss_hot", "fs_85c"), "committed"),
    ("pfet_vth", "pfet_vth", ("tt", "fs", "fs_85c"), "committed"),
)
# summaries: (script, arguments after OUT, output file)
SUMMARIES = (
    ("hand_numbers.py", (), "hand_numbers.txt"),
    ("noise_groups.py", ("noise_split_tt", "noise_split_plain_tt"), "noise_groups.txt"),
    ("node_ratios.py", ("ss_hot", "fs_85c", "tt"), "node_ratios.txt"),
    ("s1_candidates.py", (), "s1_candidates.txt"),
)


def corner(name: str) -> kit.Corner:
    if name == "fs_85c":
        return dataclasses.replace(stage.corner_of("fs"), name="fs_85c", temp_c=85.0)
    return stage.corner_of(name)


def cell_paths() -> list[str]:
    return [str(ROOT / "cells" / f"{cell}.spice") for cell in CELLS]


def cells_digest() -> str:
    """The cells as they stand: a fault's build (make schematics) may rewrite them while the runs go on."""
    return hashlib.sha256(b"".join(Path(p).read_bytes() for p in cell_paths())).hexdigest()


def variant(out: Path, cells: str, corner_name: str) -> list[Path]:
    """The netlists that a run's cells.spice includes; a variant is written from cells/ now."""
    if cells == "committed":
        return [Path(p) for p in cell_paths()]
    if cells == "diffusion":
        path, command = out / "cells_diffusion.spice", [HERE / "add_diffusion.py"]
    else:
        path, command = out / f"cells_plain_res_{corner_name}.spice", [HERE / "plain_resistors.py", corner(corner_name).name]
    with path.open("w") as stream:
        subprocess.run([sys.executable, *map(str, command), *cell_paths()], stdout=stream, check=True)
    return [path]


def prepare(out: Path, run: str, deck: str, corner_name: str, cells: str) -> Path:
    folder = out / f"{run}_{corner_name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(f"* model header, {corner_name}\n" + kit.model_header(corner(corner_name)))
    includes = "\n".join(f".include {path}" for path in variant(out, cells, corner_name))
    (folder / "cells.spice").write_text(f"* the cells for this run ({cells}), read where they stand\n{includes}\n")
    return folder


def simulate(folder: Path, deck: str) -> str | None:
    """One ngspice run in its folder; what went wrong, or None."""
    log = folder / "run.log"
    with log.open("w") as stream:
        done = subprocess.run(["ngspice", "-b", str(HERE / f"{deck}.sp")], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*(Error|.*[Ff]atal)", line)]
    # the decks in a bench's conditions print op_ok = 0 where no gmin step gave an op on the rails
    errors += [f"{line.strip()}: false op" for line in log.read_text().splitlines()
               if re.match(r"\s*op_ok = 0(\.0+e\+00)?\s*$", line)]
    if done.returncode != 0 or errors:
        return f"{folder.name}: exit {done.returncode}; " + "; ".join(errors[:3])
    return None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lim_amp_hand")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    before = cells_digest()
    jobs = [(prepare(out, run, deck, name, cells), deck) for run, deck, names, cells in RUNS for name in names]
    with ThreadPoolExecutor(NGSPICE_AT_ONCE) as pool:
        failed = [f for f in pool.map(lambda job: simulate(*job), jobs) if f]
    if failed:
        print("lim-amp-hand: failed runs\n  " + "\n  ".join(failed), file=sys.stderr)
        return 1
    if cells_digest() != before:
        print("lim-amp-hand: the cells changed while the runs went on; run again", file=sys.stderr)
        return 1
    for script, arguments, name in SUMMARIES:
        with (out / name).open("w") as stream:
            subprocess.run([sys.executable, str(HERE / script), str(out), *arguments], stdout=stream, check=True)
        print(out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
