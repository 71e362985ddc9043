# ----------------------------------------------------------------------
# kit.py  KLayout runs and the geometry of the kit's PCells
# ----------------------------------------------------------------------

from __future__ import annotations

import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

from .tech import LayoutError, Tech

HERE = Path(__file__).resolve().parent


def run_klayout(tech: Tech, script: str, env: dict, log: Path, timeout_s: int = 120) -> None:
    """Run one of this package's KLayout scripts in batch mode; raise LayoutError if it fails."""
    exe = shutil.which("klayout")
    if exe is None:
        raise LayoutError("klayout is not on PATH (needed to draw the kit's PCells)")
    # KLAYOUT_PATH at the kit's KLayout folder, so that its PCell libraries (SG13_dev) load
    full = dict(os.environ, KLAYOUT_PATH=str(tech.klayout_path), **env)
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run([exe, "-zz", "-r", str(HERE / script)], env=full, capture_output=True, text=True,
                              timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"klayout {script} took over {timeout_s} s; see {log}") from None
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode != 0 or "ERROR" in text:
        first = next((line for line in text.splitlines() if "ERROR" in line or "Error" in line), text.strip()[-300:])
        raise LayoutError(f"klayout {script} failed: {first.strip()}; see {log}")


def _key(cell: str, params: dict) -> str:
    return cell + "(" + ",".join(f"{k}={params[k]}" for k in sorted(params)) + ")"


class PcellGeometry:
    """Bounding boxes and shapes of the kit's PCells, as KLayout draws them (nm), cached under build/.

    The cache is keyed by the PCell and its parameter strings, and is dropped
    whenever the kit's PCell code or KLayout changes.
    """

    def __init__(self, tech: Tech, work: Path):
        self.tech, self.work = tech, work
        self.path = work / "pcell_geometry.json"
        self.stamp = self._stamp()
        self.data = {}
        if self.path.is_file():
            try:
                cached = json.loads(self.path.read_text())
                if cached.get("stamp") == self.stamp:
                    self.data = cached["pcells"]
            except (json.JSONDecodeError, KeyError):
                self.data = {}

    def _stamp(self) -> str:
        h = hashlib.sha256()
        lib = self.tech.klayout_path / "python" / "sg13g2_pycell_lib"
        for path in sorted(lib.rglob("*.py")) + sorted(lib.rglob("*.json")):
            st = path.stat()
            h.update(f"{path.relative_to(lib)}:{st.st_size}:{int(st.st_mtime)}".encode())
        h.update((shutil.which("klayout") or "").encode())
        return h.hexdigest()[:16]

    def prefetch(self, wanted: list[tuple[str, dict]]) -> None:
        """Measure every (cell, params) not in the cache, in one KLayout run."""
        missing = {_key(c, p): {"lib": self.tech.library, "cell": c, "params": p} for c, p in wanted if _key(c, p) not in self.data}
        if not missing:
            return
        self.work.mkdir(parents=True, exist_ok=True)
        request, answer = self.work / "measure_request.json", self.work / "measure_answer.json"
        request.write_text(json.dumps({"technology": self.tech.technology, "items": missing}, indent=1))
        answer.unlink(missing_ok=True)
        run_klayout(self.tech, "kl_measure.py", {"DAPSIZE_REQUEST": str(request), "DAPSIZE_ANSWER": str(answer)},
                    self.work / "measure.log")
        got = json.loads(answer.read_text())
        for key, geom in got.items():
            if not geom.get("shapes"):
                item = missing[key]
                raise LayoutError(f"the kit's PCell {item['lib']}.{item['cell']} drew nothing for {item['params']}; "
                                  f"see {self.work / 'measure.log'}")
        self.data.update(got)
        self.path.write_text(json.dumps({"stamp": self.stamp, "pcells": self.data}))

    def __call__(self, cell: str, params: dict) -> dict:
        key = _key(cell, params)
        if key not in self.data:
            self.prefetch([(cell, params)])
        return self.data[key]
