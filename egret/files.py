import os


class WriteError(Exception):
    pass


def write_text(path, text):
    """Write text to path through a temporary file beside it, so that no reader sees half a file."""
    temporary = f"{path}.tmp{os.getpid()}"
    try:
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        with open(temporary, "w") as handle:
            handle.write(text)
        os.replace(temporary, path)
    except OSError as error:
        raise WriteError(f"cannot write {path}: {error.strerror}") from None
    return path
