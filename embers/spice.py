import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from embers import sizing

# The kit's models need ngspice's own dialect, not spicelib's default compatibility mode.
NGspiceSimulator.set_compatibility_mode(None)

reuse = False


class SpiceError(Exception):
    pass


def models(kit, corner):
    try:
        root = sizing.pdk_root()
    except sizing.SizingError as error:
        raise SpiceError(str(error)) from None
    library = root / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"kit {kit} has no combined model library at {library}")
    return f".lib {library} {corner}"


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run(netlist, folder):
    """Run one netlist in its own folder with one ngspice thread and return its raw file.

    With reuse set, a folder that already holds the same deck and a finished run is read again.
    """
    return _simulate(netlist, folder, ["run.raw"])[0]


def session(netlist, folder, count):
    """Run a deck whose control block writes run0.raw to run<count-1>.raw, and return those raw files."""
    return _simulate(netlist, folder, [f"run{k}.raw" for k in range(count)])


def _simulate(netlist, folder, names):
    folder = Path(folder)
    deck = folder / "run.sp"
    raws = [folder / name for name in names]
    if reuse and deck.exists() and deck.read_text() == netlist and all(r.exists() for r in raws):
        try:
            return [_read(r) for r in raws]
        except SpiceError:
            pass
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck.write_text(netlist)
    for raw in raws:
        raw.unlink(missing_ok=True)

    if not NGspiceSimulator.is_available():
        raise SpiceError("ngspice is not on PATH")
    status = NGspiceSimulator.run(deck.name, cwd=folder, exe_log=True)
    log = deck.with_suffix(".log")
    text = log.read_text(errors="replace") if log.exists() else ""
    missing = [r.name for r in raws if not r.exists()]
    if status != 0 or missing or "error" in text.lower():
        tail = "\n".join(text.splitlines()[-8:])
        raise SpiceError(f"ngspice failed in {folder} (exit {status}, missing {missing[:3]})\n{tail}")
    return [_read(r) for r in raws]


def _read(raw):
    try:
        data = RawRead(str(raw), verbose=False)
        names = data.get_trace_names()
        if not names or len(data.get_trace(names[0]).get_wave()) == 0:
            raise SpiceReadException("no points")
    except (SpiceReadException, IndexError) as error:
        raise SpiceError(f"{raw} is not a readable raw file: {error}") from None
    return data


def run_all(jobs, folder, threads=None):
    """Run named netlists side by side, one folder and one worker a run."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=threads or workers()) as pool:
        futures = {name: pool.submit(run, text, folder / name) for name, text in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def run_sessions(jobs, folder, counts, reader, threads=None):
    """Run named session decks side by side, one folder and one worker a session, and read each raw file as it comes."""
    folder = Path(folder)

    def work(name):
        return [reader(raw) for raw in session(jobs[name], folder / name, counts[name])]

    with ThreadPoolExecutor(max_workers=threads or workers()) as pool:
        futures = {name: pool.submit(work, name) for name in jobs}
        return {name: future.result() for name, future in futures.items()}
