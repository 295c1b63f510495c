"""What every command bench's ngspice run shares: the .spiceinit, the run itself, and what voids a run."""
import os
import re
import subprocess
import sys

# What voids a run. A 'singular matrix' warning that gmin stepping then resolves does not; an operating point that
# every stepping method failed to find does.
BAD_LOG = re.compile(r"(timestep too small|source stepping failed|aborted|error:|fatal|no such vector|"
                     r"unknown subckt|could not find|transient solution failed)", re.I)


class SimError(RuntimeError):
    """A simulation that failed: ngspice's exit code, or its log names a failure."""


class MeasureError(RuntimeError):
    """A simulator output from which a figure can not be taken."""


class LinkNotPam4(MeasureError):
    """The link at the slice's own codes gives no four rising held levels at the CTLE output: the simulations ran,
    and what they show is a slice that can carry no PAM4 (a verdict on the circuit and its codes, as a failed
    training is the logic's), so no model can be built from its edges."""


def cores():
    """The cores that this process may run on (its CPU affinity: 2 under `taskset -c 0,1`), which every job count
    follows, rather than the machine's count of CPUs, which ignores the affinity."""
    return len(os.sched_getaffinity(0))


def env_jobs(var, default, environ=None):
    """A job count from the environment variable var (a whole number of 1 or more, spaces around it allowed), or
    default when it is unset or empty; any other value raises SimError."""
    env = os.environ if environ is None else environ
    v = env.get(var, "").strip()
    if not v:
        return int(default)
    if not re.fullmatch(r"\d+", v) or int(v) < 1:
        raise SimError(f"{var} = {v!r}: want a whole number, 1 or more")
    return int(v)


NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figures(log_file, names):
    """{name: float} from 'name = number' lines of an ngspice log; a name missing or printed twice is an error."""
    text = open(log_file, errors="replace").read()
    out = {}
    for n in names:
        hits = re.findall(rf"^\s*{re.escape(n)}\s*=\s*({NUM})\s*$", text, flags=re.M)
        if len(hits) != 1:
            raise MeasureError(f"{log_file}: {len(hits)} lines '{n} = number' (want 1)")
        out[n] = float(hits[0])
    return out


def fail(who, msg):
    print(f"{who}: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def write_spiceinit(d):
    """.spiceinit in run folder d: one thread, the kit's BSIM-CMG through OSDI."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimError("PDK_ROOT is not set: the ASAP7 device models cannot be loaded")
    osdi = os.path.join(pdk, "asap7", "models", "osdi", "bsimcmg.osdi")
    if not os.path.isfile(osdi):
        raise SimError(f"no BSIM-CMG OSDI model at {osdi}")
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        fh.write(f"set num_threads=1\nosdi {osdi}\n")


def run_ngspice(d, deck_file, log_file):
    """Run ngspice -b on deck_file in folder d; return the CPU seconds that process took (os.wait4: its own, so
    that runs side by side in threads of one process, as blocks/clock.py line_delays runs its chains and
    lane/run_lane.py its segments, each count theirs alone, where the children's total of resource.getrusage
    would count the others' too). Raises SimError on a failure (its attribute cpu: the CPU seconds of the failed
    run)."""
    if not os.path.exists(os.path.join(d, ".spiceinit")):
        write_spiceinit(d)
    with open(log_file, "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", deck_file], cwd=d, stdout=log, stderr=subprocess.STDOUT)
        try:
            _, status, ru = os.wait4(proc.pid, 0)
        except BaseException:       # an interrupt: no ngspice is left running (as subprocess.call does)
            proc.kill()
            proc.wait()
            raise
        proc.returncode = rc = os.waitstatus_to_exitcode(status)
    cpu = ru.ru_utime + ru.ru_stime
    text = open(log_file, errors="replace").read()
    err = None
    if rc != 0:
        err = SimError(f"ngspice exited {rc}; see {log_file}")
    else:
        m = BAD_LOG.search(text)
        if m:
            err = SimError(f"ngspice log says '{m.group(0)}'; see {log_file}")
    if err is not None:
        err.cpu = cpu                   # a failed run's CPU counts too
        raise err
    return cpu


def signoff_env(args_header=None, args_netlist=None, args_dir=None):
    """SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR (or the given stand-ins) as absolute paths, and the corner."""
    header = args_header or os.environ.get("SIGNOFF_HEADER")
    netlist = args_netlist or os.environ.get("SIGNOFF_NETLIST")
    d = args_dir or os.environ.get("SIGNOFF_DIR")
    for k, v in (("header", header), ("netlist", netlist), ("dir", d)):
        if not v:
            raise SimError(f"no {k}: set SIGNOFF_{k.upper()} or --{k}")
    os.makedirs(d, exist_ok=True)
    return (os.path.abspath(header), os.path.abspath(netlist), os.path.abspath(d),
            os.environ.get("SIGNOFF_CORNER", "given header"), float(os.environ.get("SIGNOFF_VDD", "0.7")))
