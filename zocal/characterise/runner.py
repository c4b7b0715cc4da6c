import os
import queue
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zocal.characterise.waves import Waves


class RunError(RuntimeError):
    pass


class Runner:
    """ngspice runs, one thread each, in one folder per worker."""

    def __init__(self, folder, workers=2, timeout_s=300, pdk_root=None):
        self.folder = Path(folder)
        self.workers = max(1, int(workers))
        self.timeout_s = timeout_s
        if shutil.which("ngspice") is None:
            raise RunError("ngspice is not on PATH")
        root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
        self.spiceinit = root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not self.spiceinit.is_file():
            raise RunError(f"{self.spiceinit}: the kit's .spiceinit is missing (is PDK_ROOT set?)")
        self.environment = dict(os.environ, PDK_ROOT=str(root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.free = queue.Queue()
        for index in range(self.workers):
            path = self.folder / f"worker{index}"
            path.mkdir(parents=True, exist_ok=True)
            shutil.copy(self.spiceinit, path / ".spiceinit")
            self.free.put(path)

    def run(self, text):
        folder = self.free.get()
        try:
            for name in ("wave.txt", "run.log"):
                (folder / name).unlink(missing_ok=True)
            (folder / "run.sp").write_text(text)
            try:
                result = subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=folder, env=self.environment,
                                        capture_output=True, text=True, timeout=self.timeout_s)
            except subprocess.TimeoutExpired:
                raise RunError(f"ngspice ran past {self.timeout_s} s in {folder}") from None
            log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
            if result.returncode != 0 or "error" in log.lower() and "simulation interrupted" in log.lower():
                raise RunError(f"ngspice failed in {folder} (exit {result.returncode}): {log[-400:]}")
            return Waves(folder / "wave.txt")
        finally:
            self.free.put(folder)

    def map(self, function, items):
        with ThreadPoolExecutor(self.workers) as pool:
            return list(pool.map(function, items))
