"""Run one ngspice deck as `ngspice -b deck.sp` does, through ngspice's shared library, counting the
accepted time points of the whole run: past the limit the run stops with a reason, whatever the
machine's speed (ngspice itself has no such option: itl5 is unsupported in ngspice 45).

    python -m forge.ngrun deck.sp [--max-points N]

Prints what ngspice prints (its stdout and stderr lines on ours). A deck without a `.control` section
runs its analyses and prints its `.meas` results; a `.control` section runs first (alterparam, reset,
echo, quit ...), then the analyses if it did not quit; as `ngspice -b`, the analyses run only for a deck
that asks for output (.print, .plot, .meas, .four). Exit status as `ngspice -b`: 0, or 1 on a netlist
error or a failed analysis outside `.control`; LIMIT_EXIT past the limit, the reason on the last line
of stdout and stderr. The last stderr line of every run counts its time points. Reads `.spiceinit` from
the working folder as the command does (forge/sim.py writes one thread there).
"""
import ctypes
import os
import sys

LIMIT_EXIT = 3
LIMIT_MARK = "time point limit:"            # forge/sim.py recognises the reason by this
FAILED_MARKS = ("simulation(s) aborted", "circuit not parsed", "Simulation interrupted due to error")


_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
# the values themselves are not read: a plain pointer costs ctypes no conversion per point
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)


def library():
    # find_library runs ldconfig: 40 ms a run, twice what the runner adds to ngspice's own start otherwise
    path = "/usr/local/lib/libngspice.so"
    if os.path.exists(path):
        return path
    import ctypes.util
    return ctypes.util.find_library("ngspice")


def default_limit():
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    from forge import spec
    return spec.limits()["tran_points"]


def run(deck: str, max_points: int) -> int:
    """Run `deck` (a file in the working folder); returns the exit status (the process ends here when
    the deck quits or the limit is passed)."""
    out, err = sys.stdout, sys.stderr
    state = {"points": 0, "failed": False}

    def finish(status, reason=None):
        if reason:
            out.write(reason + "\n")
            err.write(reason + "\n")
        err.write(f"ngrun: {state['points']} accepted time points (limit {max_points})\n")
        out.flush()
        err.flush()
        os._exit(status)

    def on_char(text, _id, _user):
        line = text.decode(errors="replace")
        stream = err if line.startswith("stderr") else out
        line = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        state["failed"] |= any(mark in line for mark in FAILED_MARKS)
        stream.write(line + "\n")
        return 0

    def on_exit(status, _immediate, _quit, _id, _user):      # `quit`, or ngspice giving up
        finish(status)
        return 0

    def on_data(_values, _count, _id, _user):                 # once per accepted point of any analysis
        state["points"] += 1
        if state["points"] > max_points:
            finish(LIMIT_EXIT, f"{LIMIT_MARK} the run passed {max_points} accepted time points "
                               "(data/spec.yaml limits: tran_points) and was stopped")
        return 0

    # no status or background-thread callbacks (ngspice then skips that work); SendData needs the
    # vector-info callback, a no-op here
    callbacks = [_CHAR(on_char), None, _EXIT(on_exit), _DATA(on_data), _INIT(lambda *_: 0), None]
    lib = ctypes.CDLL(library())
    lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
    lib.ngSpice_Init(*callbacks, None)
    lib.ngSpice_Command(f"source {deck}".encode())
    # no `quit` in a .control section: `ngspice -b` runs the deck's analyses now, if it asks for output
    if asks_output(deck):
        lib.ngSpice_Command(b"run")
    finish(1 if state["failed"] else 0)


def asks_output(deck: str) -> bool:
    """Whether the deck has a .print, .plot, .meas or .four line outside .control: `ngspice -b` runs a
    deck's analyses only then (without a rawfile)."""
    inside = False
    with open(deck, errors="replace") as fh:
        for line in fh:
            word = line.strip().lower().split(" ", 1)[0]
            inside = (inside or word == ".control") and word != ".endc"
            if not inside and word.startswith((".print", ".plot", ".meas", ".four")):
                return True
    return False


def main(argv=None):
    # no argparse: its import alone takes 40 ms, most of what the runner adds to a deck
    args = list(sys.argv[1:] if argv is None else argv)
    limit = None
    if "--max-points" in args:
        k = args.index("--max-points")
        limit = int(args[k + 1])
        del args[k:k + 2]
    if len(args) != 1:
        sys.stderr.write("usage: python -m forge.ngrun DECK.sp [--max-points N]\n")
        return 2
    return run(args[0], limit if limit is not None else default_limit())


if __name__ == "__main__":
    sys.exit(main())
