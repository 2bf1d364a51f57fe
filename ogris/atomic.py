"""Files are written whole or not at all: into a temporary name in the same folder, then moved
into place (a failed or interrupted run leaves nothing half-written)."""
import os
import tempfile
from pathlib import Path


def write_with(path, write):
    """Call write(tmp_path) and move the result to path; the temporary file goes on any failure."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    os.close(fd)
    try:
        write(tmp)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)


def write_text(path, text):
    write_with(path, lambda tmp: Path(tmp).write_text(text))


def write_bytes(path, data):
    write_with(path, lambda tmp: Path(tmp).write_bytes(data))


def write_all(files):
    """Write {path: text} together: every text into a temporary file beside its path first, then all
    moved into place; a failure while writing the temporary files changes none of the paths."""
    tmps = {}
    try:
        for path, text in files.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            fd, tmps[path] = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
            with os.fdopen(fd, "w") as f:
                f.write(text)
        for path, tmp in tmps.items():
            os.replace(tmp, path)
    finally:
        for tmp in tmps.values():
            if os.path.exists(tmp):
                os.unlink(tmp)
    return list(files)
