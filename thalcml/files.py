"""Files of the flow: the kit's folder, and writes that never leave a half-written file."""
from __future__ import annotations

import os
import subprocess
import tempfile
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"


class FlowError(RuntimeError):
    """A tool or file of the flow is missing, or a tool failed or wrote nothing."""


def kit_path(rel: str = "") -> Path:
    """A path inside the kit under $PDK_ROOT; it must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError(f"PDK_ROOT is not set: the kit {KIT} is looked up under it")
    path = Path(root) / KIT / rel
    if not path.exists():
        raise FlowError(f"the kit path {path} is missing")
    return path


def write_atomic(path, text: str) -> None:
    """Write through a temporary file in the same folder, then rename it into place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise


def read_toml(path, error, missing: str) -> dict:
    """The tables of the TOML file PATH; ERROR with the message MISSING when there is no file,
    and ERROR naming the file when it is not TOML."""
    path = Path(path)
    if not path.is_file():
        raise error(missing)
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise error(f"{path} is not readable TOML ({e})") from None


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        # the reports this run rewrites in doc/ do not make the sources dirty
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":!doc"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")
