"""Clean-room setup: scripts/setup.sh names every program the code runs and every shared library it
loads (a new tool without its line in setup fails here), and xschem runs leave the caller's HOME alone."""
import ast
import functools
import re
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
SETUP = REPO / "scripts" / "setup.sh"
SCANNED = ("forge", "labs", "tests", "scripts")
RUNNERS = {"run", "Popen", "call", "check_call", "check_output"}      # subprocess.<name>(cmd, ...)
# programs named by a variable, and the word setup.sh checks or installs them under
PROVIDED = {"TOOLS_PYTHON": "PYTHON_EXE", "sys.executable": "VENV=.venv", "KPEX": "klayout-pex"}
# programs the project's programs run, not our code: xschem netlists through awk
INDIRECT = {"awk"}
SHELL_WORDS = {"test", "echo", "exit", "true", "false", "cd", "printf", "set", "export", "if", "then",
               "else", "fi", "for", "do", "done"}
COREUTILS = {"rm", "mkdir", "cp", "mv", "cat", "touch", "ln"}     # Debian Essential: on every system


def setup_list(name):
    return re.search(rf'^{name}="([^"]*)"', SETUP.read_text(), re.M).group(1).split()


def setup_lists():
    """({command: Debian package}, {image command}) as setup.sh declares them."""
    return dict(pair.split(":") for pair in setup_list("APT_TOOLS")), set(setup_list("IMAGE_TOOLS"))


class Commands:
    """The programs a module's subprocess calls start: the command's first word, followed through
    local and module names, conditional expressions and the parameters of the module's own helpers."""

    def __init__(self, source: str, where: str):
        self.tree, self.where = ast.parse(source), where
        self.parent = {c: n for n in ast.walk(self.tree) for c in ast.iter_child_nodes(n)}
        self.local_runners = {a.asname or a.name for n in ast.walk(self.tree)
                              if isinstance(n, ast.ImportFrom) and n.module == "subprocess"
                              for a in n.names if a.name in RUNNERS}
        self.assignments = {}                 # (scope, name) -> assigned values
        for n in ast.walk(self.tree):
            if isinstance(n, ast.Assign):
                for target in n.targets:
                    if isinstance(target, ast.Name):
                        self.assignments.setdefault((self.scope(n), target.id), []).append(n.value)

    def scope(self, node):
        while node in self.parent:
            node = self.parent[node]
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
                return node
        return self.tree

    def unknown(self, node):
        return f"?{self.where}:{node.lineno}"

    def assigned(self, name, scope):
        return self.assignments.get((scope, name), [])

    def through_name(self, node, scope, depth, how):
        """What a name holds: its assignments in the scope, else the arguments of every call of the
        helper it is a parameter of, else its module-level assignments."""
        values = self.assigned(node.id, scope)
        if not values and scope is not self.tree:
            params = [a.arg for a in scope.args.posonlyargs + scope.args.args]
            if node.id in params:
                index, got = params.index(node.id), set()
                for call in ast.walk(self.tree):
                    if not isinstance(call, ast.Call):
                        continue
                    f = call.func
                    if (f.id if isinstance(f, ast.Name) else f.attr if isinstance(f, ast.Attribute) else "") != scope.name:
                        continue
                    arg = call.args[index] if index < len(call.args) else \
                        next((k.value for k in call.keywords if k.arg == node.id), None)
                    if arg is not None:
                        got |= how(arg, self.scope(call), depth + 1)
                return got or {self.unknown(node)}
        values = values or self.assigned(node.id, self.tree)
        return set().union(*(how(v, self.scope(v), depth + 1) for v in values)) if values else None

    def program(self, node, scope, depth=0):
        """The program a command's first element names."""
        if depth > 10:
            return {self.unknown(node)}
        if isinstance(node, ast.Constant) and isinstance(node.value, str):
            return {node.value}
        if isinstance(node, ast.IfExp):
            return self.program(node.body, scope, depth + 1) | self.program(node.orelse, scope, depth + 1)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "str" and node.args:
            return self.program(node.args[0], scope, depth + 1)
        if isinstance(node, ast.Attribute):
            return {ast.unparse(node)}                    # sys.executable
        if isinstance(node, ast.Name):
            got = self.through_name(node, scope, depth, self.program)
            # a path computed at import (KPEX) or imported (TOOLS_PYTHON): known by its name
            return {node.id} if got is None or any(g.startswith("?") for g in got) else got
        return {self.unknown(node)}

    def command(self, node, scope, depth=0):
        """The programs a command (list, list + list, name of one, shell line) may start."""
        if depth > 10:
            return {self.unknown(node)}
        if isinstance(node, (ast.List, ast.Tuple)) and node.elts:
            first = node.elts[0]
            return self.command(first.value, scope, depth + 1) if isinstance(first, ast.Starred) \
                else self.program(first, scope, depth + 1)
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Add):
            return self.command(node.left, scope, depth + 1)
        if isinstance(node, ast.IfExp):
            return self.command(node.body, scope, depth + 1) | self.command(node.orelse, scope, depth + 1)
        if isinstance(node, ast.Constant) and isinstance(node.value, str) and node.value.split():
            return {node.value.split()[0]}
        if isinstance(node, ast.Name):
            return self.through_name(node, scope, depth, self.command) or {self.unknown(node)}
        if isinstance(node, ast.Subscript) and isinstance(node.value, ast.Name):     # one of a dict's commands
            dicts = [v for v in self.assigned(node.value.id, scope) or self.assigned(node.value.id, self.tree)
                     if isinstance(v, ast.Dict)]
            if dicts:
                return set().union(*(self.command(v, scope, depth + 1) for d in dicts for v in d.values))
        return {self.unknown(node)}

    def programs(self):
        """{program: [file:line of each call]}"""
        found = {}
        for call in ast.walk(self.tree):
            if not isinstance(call, ast.Call):
                continue
            f = call.func
            runs = (isinstance(f, ast.Attribute) and (
                f.attr in RUNNERS and ast.unparse(f.value).split(".")[-1] == "subprocess"
                or f.attr in ("system", "popen") and ast.unparse(f.value) == "os")) \
                or (isinstance(f, ast.Name) and f.id in self.local_runners)
            if not runs:
                continue
            arg = call.args[0] if call.args else next((k.value for k in call.keywords if k.arg == "args"), None)
            for p in self.command(arg, self.scope(call)) if arg is not None else {self.unknown(call)}:
                found.setdefault(p, []).append(f"{self.where}:{call.lineno}")
        return found

    def libraries(self):
        """{library: [file:line]} of ctypes.util.find_library("name") calls."""
        found = {}
        for call in ast.walk(self.tree):
            if isinstance(call, ast.Call) and getattr(call.func, "attr", getattr(call.func, "id", "")) == "find_library":
                arg = call.args[0] if call.args else None
                name = arg.value if isinstance(arg, ast.Constant) else self.unknown(call)
                found.setdefault(name, []).append(f"{self.where}:{call.lineno}")
        return found


def makefile_programs(text: str):
    """First words of the Makefile's recipe commands (quoted text and make's $(...) left out)."""
    found = set()
    for line in text.splitlines():
        if not line.startswith("\t"):
            continue
        line = re.sub(r'"[^"]*"', '""', line)
        line = re.sub(r"\$\((?:[^()]|\([^()]*\))*\)", "$V", line)
        for word in re.findall(r"(?:^|&&|\|\||;|\||\{|!)\s*[@-]*([A-Za-z][\w.+-]*)", line.strip()):
            found.add(word)
    return found - SHELL_WORDS


@functools.lru_cache
def scans():
    texts = {path: path.read_text() for folder in SCANNED for path in sorted((REPO / folder).rglob("*.py"))}
    # a module that names none of these starts no program (a helper's calls are in its own module)
    return [Commands(text, str(path.relative_to(REPO))) for path, text in texts.items()
            if re.search(r"subprocess|find_library|os\.(system|popen)", text)]


@functools.lru_cache
def repo_programs():
    found = {}
    for scan in scans():
        for p, where in scan.programs().items():
            found.setdefault(p, []).extend(where)
    for p in makefile_programs((REPO / "Makefile").read_text()):
        found.setdefault(p, []).append("Makefile")
    return found


@functools.lru_cache
def repo_libraries():
    found = {}
    for scan in scans():
        for lib, where in scan.libraries().items():
            found.setdefault(lib, []).extend(where)
    return found


def not_in_setup(found):
    apt, image = setup_lists()
    setup_text = SETUP.read_text()
    return {p: where for p, where in found.items()
            if p not in apt and p not in image and p not in COREUTILS
            and not (p in PROVIDED and PROVIDED[p] in setup_text)}


def test_setup_names_every_program_the_code_runs():
    found = repo_programs()
    assert len(found) >= 5, f"the scan found too little: {sorted(found)}"
    missing = not_in_setup(found)
    assert not missing, ("programs the code runs that scripts/setup.sh neither installs (APT_TOOLS) nor "
                         "checks (IMAGE_TOOLS); '?' is a command the scan could not follow:\n"
                         + "\n".join(f"  {p}: {', '.join(w[:3])}" for p, w in sorted(missing.items())))


def test_setup_installs_every_shared_library_the_code_loads():
    libs = {pair.split(":")[0] for pair in setup_list("APT_LIBS")}
    missing = {lib: where for lib, where in repo_libraries().items() if lib not in libs}
    assert not missing, f"libraries the code loads that setup.sh's APT_LIBS lacks: {missing}"


def test_setup_names_no_program_or_library_the_code_does_not_use():
    apt, image = setup_lists()
    stale = (set(apt) | image) - set(repo_programs()) - INDIRECT
    stale |= {pair.split(":")[0] for pair in setup_list("APT_LIBS")} - set(repo_libraries())
    assert not stale, f"setup.sh lists programs or libraries nothing uses: {sorted(stale)}"


def test_the_scan_follows_helpers_and_catches_a_program_setup_lacks():
    sample = (
        "import subprocess\n"
        "def _go(cmd, cwd):\n"
        "    return subprocess.run(cmd + ['-x'], cwd=cwd)\n"
        "def place(fast):\n"
        "    tool = 'netgen' if fast else 'yosys'\n"
        "    return _go([tool, '-batch'], '.')\n"
        "def simulate():\n"
        "    cmd = ['ngspice', '-b']\n"
        "    return subprocess.Popen(cmd)\n"
        "def other(args):\n"
        "    return subprocess.run(args)\n"
        "def both(way):\n"
        "    ways = {'a': ['vcs', '-R'], 'b': ['xrun']}\n"
        "    return subprocess.run(ways[way])\n"
        "import ctypes.util\n"
        "lib = ctypes.util.find_library('xyce')\n")
    scan = Commands(sample, "sample.py")
    found = scan.programs()
    assert set(found) == {"netgen", "yosys", "ngspice", "?sample.py:11", "vcs", "xrun"}, found
    assert scan.libraries() == {"xyce": ["sample.py:16"]}
    assert set(not_in_setup(found)) == {"netgen", "yosys", "?sample.py:11", "vcs", "xrun"}
    assert makefile_programs("x:\n\t@test -n \"$(A)\" || { echo \"a; b\"; exit 2; }\n\tnetgen -batch && $(PY) -m m\n") \
        == {"netgen"}


def test_xschem_gets_a_home_of_its_own_and_the_kit_name(tmp_path, monkeypatch):
    """The caller's HOME stays as it was (an empty HOME made xschem runs started together race to
    create ~/.xschem, and some wrote no netlist); PDK names ihp-sg13g2 even where the machine's
    environment names another kit (its xschemrc then stopped at a missing sky130A file)."""
    from forge import build, grading, schematic
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("PDK", "sky130A")
    seen, real = [], subprocess.run

    def record(cmd, **kw):
        env = kw["env"]
        seen.append((env["HOME"], Path(env["HOME"], ".xschem").is_dir(), env["PDK"]))
        return real(cmd, **kw)

    monkeypatch.setattr(subprocess, "run", record)
    lab = grading.Lab(build.lab_folders()[0])
    sch = lab.folder / f"{lab.cell}.sch"
    net = schematic.netlist(sch, tmp_path / "net")
    schematic.svg(sch, tmp_path / "s.svg")
    assert len(seen) == 2 and all(h != str(home) and made and pdk == "ihp-sg13g2" for h, made, pdk in seen), seen
    assert sorted(home.iterdir()) == []
    assert re.search(r"^M\S+ .* sg13_(lv|hv)_[np]mos ", net.read_text(), re.M)
