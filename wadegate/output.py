"""Atomic view writes"""

import contextlib
import os


def write_atomically(path, write):
    """Call write(temporary) and move the result to path, leaving nothing half-written."""
    temporary = f"{path}.part"
    try:
        write(temporary)
        os.replace(temporary, path)
    except BaseException:
        with contextlib.suppress(FileNotFoundError):
            os.remove(temporary)
        raise


def write_text(path, text):
    def write(temporary):
        with open(temporary, "w") as handle:
            handle.write(text)

    write_atomically(path, write)
