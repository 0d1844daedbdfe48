import os
import shutil
import subprocess
from pathlib import Path

from evwell import kit


class SpiceError(Exception):
    pass


def run(deck, folder, error=SpiceError, ngspice="ngspice"):
    """One ngspice process with one thread in a fresh folder; gives its output and exit status."""
    binary = shutil.which(ngspice)
    if binary is None:
        raise error(f"ngspice is not installed: '{ngspice}' is not on PATH")
    spiceinit = kit.root(error) / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise error(f"{spiceinit}: no such file")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # ngspice sets OpenMP to its own num_threads, 2 unless set, and ignores OMP_NUM_THREADS.
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "bench.sp").write_text(deck)

    # The kit's .spiceinit builds its OSDI paths from $PDK.
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run([binary, "-b", "bench.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    log = folder / "ngspice.log"
    log.write_text(done.stdout + done.stderr)
    return done.stdout + done.stderr, done.returncode, log
