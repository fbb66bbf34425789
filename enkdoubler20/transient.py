"""A transient run in segments over an ngspice pipe, with the trim code changed between them."""

from pathlib import Path

from . import session, waveform


class Transient:
    """One transient of a deck whose code drivers are vt4 to vt0, paused after every segment.

    The deck is written into the folder as NAME.sp, and each segment leaves the saved
    vectors over the whole run so far in NAME.dat.
    """

    def __init__(self, folder, name, deck, code, vdd, probes, step=0.5e-12, stop=40e-9):
        self.folder = Path(folder)
        self.name = name
        self.code = code
        self.vdd = vdd
        self.probes = " ".join(probes)
        self.step = step
        self.stop = stop
        self.time = 0.0
        (self.folder / f"{name}.sp").write_text(deck)
        self.ngspice = session.Session(f"{name}.sp", self.folder, f"{name}.log")
        self.ngspice.run([f"save {self.probes}"])

    def segment(self, code, settle, length, fresh=False):
        """Hold the code for settle, then run length more; returns the vectors and the end time.

        With fresh set, a new transient starts from the operating point at this code.
        """
        commands = []
        if fresh and self.time > 0:
            # a paused transient's state would seed the new operating point, and at some codes
            # that start failed at its first time point, so the circuit goes back to the deck's
            # own state first (and loses the altered code with it)
            commands.append("reset")
            self.code = None
        if code != self.code:
            commands += [f"alter vt{bit} dc={self.vdd * ((code >> bit) & 1):g}" for bit in range(5)]
        if fresh:
            self.time = 0.0
        end = self.time + settle + length
        if end >= self.stop:
            raise session.SessionError(f"segment to {end * 1e9:.2f} ns runs past the {self.stop * 1e9:g} ns transient")
        commands += ["delete all", f"stop when time > {end:.9g}"]
        # the tran is given room for every segment; the session ends at the last pause
        commands.append(f"tran {self.step:g} {self.stop:g} 0 {self.step:g}" if self.time == 0 else "resume")
        commands += ["set wr_singlescale", "set wr_vecnames", f"wrdata {self.name}.dat {self.probes}"]
        self.ngspice.run(commands)
        self.code = code
        self.time = end
        return waveform.read(self.folder / f"{self.name}.dat"), end

    def close(self):
        self.ngspice.close()

    def kill(self):
        self.ngspice.kill()
