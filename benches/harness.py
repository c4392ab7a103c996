"""Deck writing and ngspice runs for the whole-converter benches."""

import fcntl
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 62.5e-9
EDGE0 = 20e-9          # middle of the first rising clock edge
CYCLES = 16            # clock cycles per conversion
RAMP = 100e-9          # supply ramp of a run that starts from zero
LSB = 0.8 / 1024
PARENTS = ["cells/apura_adc.spice"]


class BenchError(RuntimeError):
    pass


def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError("not started by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def edge(k):
    """Middle of rising clock edge k."""
    return EDGE0 + k * PERIOD


def pwl(points, name, node, level_scale=1.0):
    """A PWL source from (time, value) steps with 0.5 ns transitions."""
    text = [f"0 {points[0][1] * level_scale:.6g}"]
    for t, v in points[1:]:
        text.append(f"{t:.6e} {text[-1].split()[1]}")
        text.append(f"{t + 0.5e-9:.6e} {v * level_scale:.6g}")
    return f"{name} {node} 0 pwl(" + " ".join(text) + ")"


def supply_and_references(env, ripple="", ramp=True):
    """Supply, references through 50 ohm, 16 MHz clock.

    With ramp the supply rises from zero, so the run starts from no bias at all; without, it
    stands at its full value and the run starts from initial conditions. The ripple bench adds
    its square wave and the 1 nH package inductance."""
    vdd = env["vdd"]
    level = f"pwl(0 0 {RAMP:.3e} {vdd})" if ramp else f"{vdd}"
    if ripple:
        supply = f"""vsupply vdd_pin 0 {level}
vripple vdd_rip vdd_pin {ripple}
lsupply vdd_rip vdd_l 1n
rsupply vdd_l vdd 1"""
    else:
        supply = f"""vsupply vdd 0 {level}"""
    return f"""
* supply
{supply}
* references through 50 ohm
vrefp_source vrefp_in 0 0.9
vrefm_source vrefm_in 0 0.5
rrefp vrefp_in vrefp 50
rrefm vrefm_in vrefm 50
* clock, 1 ns edges through 50 ohm
vclock clk_in 0 pulse(0 {vdd} {EDGE0 - 0.5e-9:.4e} 1n 1n {PERIOD / 2 - 1e-9:.4e} {PERIOD:.4e})
rclock clk_in clk 50
"""


def input_source(env, steps):
    """Differential input steps (time, x) at 0.70 V common mode through 100 ohm per side."""
    plus = pwl([(t, 0.70 + x / 2) for t, x in steps], "vin_p", "inp_src")
    minus = pwl([(t, 0.70 - x / 2) for t, x in steps], "vin_m", "inm_src")
    return f"""
* input through 100 ohm per side
{plus}
{minus}
rin_p inp_src inp 100
rin_m inm_src inm 100
"""


def spiceinit():
    """The kit's compiled device models, as signoff loads them for its own decks."""
    osdi = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
    for m in models:
        if not (osdi / f"{m}.osdi").exists():
            raise BenchError(f"{osdi / m}.osdi missing: is PDK_ROOT set?")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / m}.osdi" for m in models]
    return "\n".join(lines) + "\n"


# Trapezoidal integration and KLU: at tt the stage-curve and whole-converter transients ran 19 and
# 15 % faster than with gear, and KLU saved about 9 % more (probe runs). Plain trap stopped one
# conversion of make example on "timestep too small" near its end; xmu 0.4 (a little damping) ran
# it through with the same decisions. make tolerance records the residues at these settings.
INTEGRATION = ".option method=trap klu xmu=0.4"
# A run that stops on "timestep too small" is repeated with gear, which the kit's models need in
# some stalls, then with tighter tolerances, which change the time steps.
# xtrtol goes with trtol: with d_cosim in the deck, xtrtol overrides trtol for the whole run, and a
# retry at trtol 5 alone repeated the stall of a conversion at xtrtol 7 at the same instant.
RETRY_OPTIONS = [".option method=gear klu trtol=5 xtrtol=5", ".option method=gear klu trtol=3 xtrtol=3 reltol=5e-5"]
# rshunt puts its resistor on every node, the models' internal nodes included, so at 10 Gohm a
# floating plate leaked once per finger that touches it (the design review, DR-20); at 10 Tohm the
# leak is a thousand times less. With no shunt at all, KLU has no matrix entry for the .ic of a node
# that joins two kit rsil resistors alone (the ladder's taps between its resistors), and a run from
# a settled state stopped on "out of memory" before its operating point. make tolerance records the
# residues with the former 10 Gohm shunts beside these settings.
SOLVER_OPTIONS = ".option gmin=1e-10 rshunt=1e13"


def deck(env, title, body, control):
    includes = "\n".join(f".include {ROOT / p}" for p in PARENTS)
    return f"""{title}
.include {env['header']}
.include {env['netlist']}
{includes}
{SOLVER_OPTIONS}
{INTEGRATION}
{body}
.control
set num_threads=1
{control}
.endc
.end
"""


@contextmanager
def core(priority=0.0):
    """Hold one of the machine's cores for an ngspice run.

    signoff runs several benches at once and each of ours starts several transients, so the
    transients of all benches share one pool of lock files, one per core, in build/cores. A run
    waits with a ticket in build/cores/queue that names its priority, the simulated time still to
    run in its chain (itself and the runs that wait for it), and takes a core only when every
    ticket of a higher priority, or of the same priority and older, has one: the longest chains
    start first. A ticket is held locked by its owner, so one left by a run that died is passed
    over and removed."""
    pool = ROOT / "build" / "cores"
    queue = pool / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    count = len(os.sched_getaffinity(0))
    ticket = queue / f"{priority:.9e}_{time.time_ns()}_{os.getpid()}_{threading.get_ident()}"
    # locked before it shows under its name, so that no other run takes it for a dead one
    mine = open(pool / ticket.name, "w")
    fcntl.flock(mine, fcntl.LOCK_EX)
    os.rename(pool / ticket.name, ticket)
    held = None
    try:
        while held is None:
            ahead = _tickets_ahead(queue, ticket)
            free = []
            for k in range(count):
                if len(free) > ahead:
                    break
                handle = open(pool / f"core{k}", "w")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    free.append(handle)
                except BlockingIOError:
                    handle.close()
            # a ticket that came in while the free cores were counted goes first all the same
            if len(free) > ahead:
                ahead = _tickets_ahead(queue, ticket)
            if len(free) > ahead:
                held = free.pop()
            for handle in free:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            if held is None:
                time.sleep(1)
    finally:
        ticket.unlink(missing_ok=True)
        fcntl.flock(mine, fcntl.LOCK_UN)
        mine.close()
    try:
        yield
    finally:
        fcntl.flock(held, fcntl.LOCK_UN)
        held.close()


def _ticket_key(path):
    priority, issued, *_ = path.name.split("_")
    return -float(priority), int(issued)


def _tickets_ahead(queue, ticket):
    """Live tickets in the queue that come before this one."""
    ahead = 0
    for other in queue.iterdir():
        if other == ticket:
            continue
        try:
            key = _ticket_key(other)
        except ValueError:
            raise BenchError(f"{other}: not a ticket of the core queue")
        if key >= _ticket_key(ticket):
            continue
        try:
            handle = open(other)
        except FileNotFoundError:
            continue
        try:
            fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            ahead += 1
        else:
            # its owner is gone
            other.unlink(missing_ok=True)
        finally:
            handle.close()
    return ahead


def simulated_time(text):
    """Stop time of the transient in a deck, in seconds."""
    match = re.search(r"^tran\s+\S+\s+(\S+)", text, re.M)
    if not match:
        raise BenchError("no transient in the deck")
    return float(match.group(1))


def stall(log):
    """(simulated time in s, culprit) of a transient that stopped, from its ngspice log; None if it ran.

    The time is None where ngspice aborted without a time-step failure. A time-step failure
    whose time cannot be read means that the log's form changed, and fails."""
    text = log.lower()
    if "timestep too small" not in text and "simulation(s) aborted" not in text:
        return None
    if "timestep too small" not in text:
        return None, "aborted without a time-step failure"
    found = re.search(r"timestep too small; time = ([-+0-9.e]+),", text)
    if not found:
        raise BenchError("ngspice reports a time-step failure but no time")
    culprit = re.search(r"trouble with\s+([^\n;]+)", text)
    return float(found.group(1)), culprit.group(1).strip() if culprit else "no culprit named"


def describe_stall(stalled, stop):
    time, culprit = stalled
    if time is None:
        return f"stopped ({culprit})"
    return f"stalled at {1e6 * time:.4f} us of {1e6 * stop:.3f} ({culprit})"


TOTALS = {"simulated_us": 0.0, "transients": 0}
_totals_lock = threading.Lock()


def run(env, jobs, workers=None, follows=0.0, static=False, transient_op=False):
    """Run decks in parallel, one ngspice thread each; jobs is a list of (name, text).

    A static deck (operating point, DC, AC or noise analyses) has no transient to time or retry.
    transient_op accepts an operating point that ngspice found by its pseudo-transient fallback,
    for a deck that checks its own solution and holds no latch whose state it needs.

    follows is the simulated time of the longest run that waits for these, which adds to their
    priority for a core. A line is printed as each transient finishes, with its simulated time
    and CPU seconds."""
    workers = workers or int(os.environ.get("APURA_JOBS", "0")) or len(jobs)

    def simulate(folder, text):
        (folder / "run.sp").write_text(text)
        with core((0.0 if static else simulated_time(text)) + follows), open(folder / "run.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            # wait4 gives this child's own CPU time, which RUSAGE_CHILDREN mixes across threads
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        logtext = (folder / "run.log").read_text(errors="replace").lower()
        if "ic on non-existent node" in logtext:
            raise BenchError(f"{folder}: an initial condition names a node that the converter lacks")
        # without uic a failed operating point silently becomes a transient one
        if "transient op started" in logtext and not transient_op:
            raise BenchError(f"{folder}: no operating point at the initial conditions")
        return process.returncode, stall(logtext), usage.ru_utime + usage.ru_stime

    def one(job):
        name, text = job
        folder = env["dir"] / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit())
        code, stalled, cpu = simulate(folder, text)
        if static:
            if code != 0:
                raise BenchError(f"ngspice failed in {folder} (exit {code})")
            print(f"{name}: {cpu:.0f} CPU-s", flush=True)
            return folder
        stop = simulated_time(text)
        for attempt, options in enumerate(RETRY_OPTIONS, start=1):
            if not stalled:
                break
            print(f"{name}: {describe_stall(stalled, stop)} after {cpu:.0f} CPU-s in all; retry {attempt} with "
                  f"{options.removeprefix('.option ')}", flush=True)
            (folder / "run.log").rename(folder / f"run_stalled{attempt}.log")
            retry = re.sub(r"^\.option xtrtol=\S+\n", "", text, flags=re.M)
            if retry.count(INTEGRATION) != 1:
                raise BenchError(f"{folder}: integration options not found once in the deck")
            code, stalled, more = simulate(folder, retry.replace(INTEGRATION, options))
            cpu += more
        if stalled:
            print(f"{name}: {describe_stall(stalled, stop)} on its last retry", flush=True)
        if code != 0 or stalled:
            raise BenchError(f"ngspice failed in {folder} (exit {code})")
        with _totals_lock:
            TOTALS["simulated_us"] += 1e6 * stop
            TOTALS["transients"] += 1
        print(f"{name}: {1e6 * stop:.3f} us simulated in {cpu:.0f} CPU-s "
              f"({cpu / (1e6 * stop):.0f} CPU-s per us)", flush=True)
        return folder

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def run_beside(env, first, later):
    """Run first's decks while later() prepares its own (a settling run first), then run those too.

    first is a list of decks or, like later, a function that prepares them. Returns the folders
    of later's decks and of first's. The whole-converter transients start at once instead of
    waiting for the settling run of the stage curves."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        started = pool.submit(lambda: run(env, first() if callable(first) else first))
        folders = run(env, later())
        return folders, started.result()


def cpu_seconds():
    """CPU time of this bench and every program it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_table(path, columns):
    """Read a wrdata file: time followed by value pairs; returns time and the named columns.

    With columns None only the first two (the pair outputs) are named, as outp and outm."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} missing")
    data = np.loadtxt(path)
    if columns is None:
        columns = ["outp", "outm"]
        data = data[:, :4] if data.ndim == 2 and data.shape[1] >= 4 else data
    if data.ndim != 2 or data.shape[1] != 2 * len(columns):
        raise BenchError(f"{path}: expected {2 * len(columns)} columns, got {data.shape}")
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(columns)}


def at(time, values, instants):
    """Values linearly interpolated at the given instants, which must lie inside the run."""
    instants = np.asarray(instants)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise BenchError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, values)


def entry(main, name):
    """Run a bench's main(); a bench or sweep-file error exits non-zero with its message."""
    sys.path.insert(0, str(ROOT / "model"))
    import stage
    try:
        main()
    except (BenchError, stage.SweepError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        # the CPU of a failed bench still counts in CI's table
        print(f"cpu_s = {cpu_seconds():.6g}", flush=True)
        sys.exit(1)
    report("simulated_us", TOTALS["simulated_us"])
    report("cpu_s", cpu_seconds())


def report(name, value):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
