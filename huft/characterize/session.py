# ----------------------------------------------------------------------------
# session.py  One ngspice process driven through its pipe
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

from huft.characterize import tables, waves
from huft.characterize.runner import FAILED

MARK = "huft-session-done"


class Session:
    """A circuit loaded once, then transients sent one at a time."""

    def __init__(self, deck, folder, what, program=None):
        self.folder = Path(folder)
        self.what = what
        self.transients = 0
        self._count = 0
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / "deck.sp").write_text(deck)
        program = program or shutil.which("ngspice")
        if program is None:
            raise tables.CharacterizeError(f"{what}: ngspice is not installed")
        self._log = open(self.folder / "run.log", "w")
        env = {**os.environ, "OMP_NUM_THREADS": "1"}
        self._process = subprocess.Popen(
            [program, "-p", "deck.sp"], cwd=self.folder, env=env, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command(["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "option noinit"])

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def _fail(self, reason, where=None):
        self.close()
        raise tables.CharacterizeError(f"{where or self.what}: {reason} "
                                       f"(see {self.folder / 'run.log'})")

    def command(self, lines, where=None):
        """Sends the lines, waits for ngspice to finish them, returns what it printed."""
        if self._process is None:
            raise tables.CharacterizeError(f"{self.what}: the ngspice session is closed")
        self._count += 1
        mark = f"{MARK}-{self._count}"
        try:
            self._process.stdin.write("\n".join(lines) + f"\necho {mark}\n")
            self._process.stdin.flush()
        except (BrokenPipeError, OSError):
            self._fail("ngspice stopped", where)
        said = []
        while True:
            line = self._process.stdout.readline()
            if not line:
                self._fail(f"ngspice stopped with status {self._process.wait()}", where)
            self._log.write(line)
            if line.strip() == mark:
                break
            said.append(line.rstrip("\n"))
        bad = [line.strip() for line in said if FAILED.search(line.split("->")[-1])]
        if bad:
            self._fail(bad[0], where)
        return said

    def transient(self, sources, loads, step_ns, stop_ns, begin_ns, saves, file, where=None):
        """Sets the sources and loads, runs one transient and reads its record."""
        lines = [f"alter @{name}[pwl] = [ {pwl} ]" for name, pwl in sources]
        lines += [f"alter {name} = {farads:.7g}" for name, farads in loads]
        lines += [f"tran {step_ns * 1e-9:.7g} {stop_ns * 1e-9:.7g} {begin_ns * 1e-9:.7g} "
                  f"{step_ns * 1e-9:.7g}",
                  f"wrdata {file} {' '.join(saves)}", "destroy all"]
        self.command(lines, where)
        self.transients += 1
        path = self.folder / file
        wave = waves.read(path)
        path.unlink()
        return wave

    def close(self):
        if self._process is None:
            return
        process, self._process = self._process, None
        try:
            process.stdin.write("quit\n")
            process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        process.wait()
        process.stdout.close()
        self._log.close()
