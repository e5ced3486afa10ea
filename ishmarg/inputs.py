"""Measurement input files"""

from pathlib import Path


def read_input(path, role, error):
    """Return the text of an input file, raising error if it is missing, unreadable or blank."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{role} file {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"{role} file {path} cannot be read: {failure}") from failure
    if not text.strip():
        raise error(f"{role} file {path} is empty")
    return text
