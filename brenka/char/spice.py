import re
import shutil
import subprocess
from pathlib import Path

import jinja2

from brenka.char import setup

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class CharError(RuntimeError):
    pass


def run_ngspice(folder, text):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(setup.spiceinit())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=setup.ngspice_environment(),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    problems = [line for line in log.splitlines() if re.search(r"\berror\b|aborted|singular|timestep too small", line, re.I)]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {result.returncode}"
        raise CharError(f"ngspice failed in {folder}: {detail.strip()}")
    return log
