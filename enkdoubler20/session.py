"""One ngspice process driven through its pipe, so a trim search keeps one mismatch draw and one parse."""

import itertools
import math
import os
import re
import subprocess
from pathlib import Path

# Lines that void whatever the batch was doing. The pause of a "stop when" is expected.
ERRORS = re.compile(
    r"^\s*(error|fatal)\b|error:|error on line|timestep too small|simulation\(s\) aborted|transient op|"
    r"no such command|not available|undefined parameter|unable to (open|find)|cannot compute|"
    r"is not a valid|interrupted due to error|incomplete or empty netlist",
    re.I,
)


PRINTED = re.compile(r"^\s*(\w+) = (\S+)\s*$")


class SessionError(Exception):
    pass


def printed_values(text, names, where="ngspice"):
    """Values printed as 'name = value' lines, each of the names required once at least."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2).split(",")[0])
            except ValueError:
                raise SessionError(f"{where} printed {line.strip()!r}, which is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SessionError(f"{where} did not print {', '.join(missing)}")
    return found


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.I)


def frequency(text, where):
    """A frequency as ngspice reads it: 10g, 9.5e9, 9000000000.0."""
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{where}: {text!r} is not a positive frequency")
    return value


def only_at(f0, bench):
    """Refuse a run whose fin (SIGNOFF_FIN, set by signoff's --at) differs from the bench's own."""
    asked = os.environ.get("SIGNOFF_FIN")
    if asked is None:
        return
    try:
        same = math.isclose(frequency(asked, "SIGNOFF_FIN"), f0, rel_tol=1e-9)
    except ValueError as error:
        raise SessionError(f"{bench} was given fin={asked!r}: {error}") from None
    if not same:
        raise SessionError(f"{bench} runs at {f0 / 1e9:g} GHz only, and was given fin={asked}")


class Session:
    """ngspice in pipe mode on one deck.

    Each batch of commands ends with an echo of a fresh mark, and we read until
    that mark comes back, so the output of every batch is known and checked.
    ngspice writes its errors to stderr, which is joined to stdout here.
    """

    def __init__(self, deck, folder, log_name, command=("ngspice", "-p"), environment=None):
        self.folder = Path(folder)
        self.name = log_name
        self.marks = itertools.count(1)
        self.log = open(self.folder / log_name, "w")
        try:
            self.process = subprocess.Popen(
                [*command, str(deck)], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, bufsize=1, errors="replace", env=environment)
        except OSError as error:
            self.log.close()
            raise SessionError(f"cannot start {command[0]} ({error})") from error
        self.run([])

    def run(self, commands):
        """Send the commands, wait for them to finish and return what ngspice printed."""
        mark = f"trim-session-mark-{next(self.marks)}"
        text = "".join(f"{command}\n" for command in commands) + f"echo {mark}\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError, ValueError) as error:
            raise SessionError(f"ngspice has stopped taking commands, see {self.folder / self.name}") from error

        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise SessionError(f"ngspice ended before it finished {commands[:1] or ['loading the deck']}, "
                               f"see {self.folder / self.name}")
        self.log.flush()

        bad = [line.strip() for line in lines if ERRORS.search(line)]
        if bad:
            raise SessionError(f"ngspice reported {bad[0]!r}, see {self.folder / self.name}")
        return "".join(lines)

    def close(self):
        """Quit ngspice and require a clean exit."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError, ValueError):
                pass
            rest = self.process.stdout.read()
            self.log.write(rest)
            code = self.process.wait()
        else:
            code = self.process.returncode
        self.log.close()
        if code != 0:
            raise SessionError(f"ngspice exited with status {code}, see {self.folder / self.name}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.kill()
        return False
