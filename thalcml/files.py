"""Files of the flow: the kit's folder, writes that never leave a half-written file, and the
digests by which a generated record names the sizes and netlist it was made from."""
from __future__ import annotations

import hashlib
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


def file_digest(path) -> str:
    """The first 16 hex digits of the sha256 of the file at PATH."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def netlist_digest(path) -> str:
    """The digest of the circuit of the SPICE netlist at PATH. Comment and blank lines are
    dropped and each line's whitespace is reduced to single spaces, because xschem writes the
    checkout's absolute sch_path and sym_path into comments."""
    lines = (" ".join(line.split()) for line in Path(path).read_text().splitlines())
    circuit = "\n".join(line for line in lines if line and not line.startswith("*"))
    return hashlib.sha256(circuit.encode()).hexdigest()[:16]


def made_from(sizes, netlist, error) -> dict:
    """The sizes_digest of the sizes file SIZES and the netlist_digest of NETLIST, which a
    generated record names; ERROR when either file is missing."""
    sizes, netlist = Path(sizes), Path(netlist)
    if not sizes.is_file():
        raise error(f"the sizes file {sizes} is missing")
    if not netlist.is_file():
        raise error(f"{netlist} is missing: run python -m thalcml schematics first")
    return {"sizes_digest": file_digest(sizes), "netlist_digest": netlist_digest(netlist)}


def check_made_from(path, data: dict, sizes, netlist, command: str, error) -> None:
    """ERROR unless the record at PATH, whose tables are DATA, names the digests of SIZES and
    NETLIST as they are now; the message names the file that differs and COMMAND."""
    sources = {"sizes_digest": sizes, "netlist_digest": netlist}
    for name, digest in made_from(sizes, netlist, error).items():
        if name not in data:
            raise error(f"{path} names no {name}, so the {sources[name]} it was made from is "
                        f"unknown: run {command}")
        if data[name] != digest:
            raise error(f"{path} was made from another {sources[name]}: its {name} "
                        f"{data[name]!r} is not {digest!r} of the built file: run {command}")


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
