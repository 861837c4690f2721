import tomllib
from pathlib import Path


class ArnicaError(Exception):
    """A fault in the user's input that the tool reports and stops on."""


def read_toml(path, what):
    """The parsed TOML of a file, or an ArnicaError that names the file and says what is wrong."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ArnicaError(f"{path}: no such {what} file") from None
    except OSError as error:
        raise ArnicaError(f"{path}: cannot read the {what} file ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ArnicaError(f"{path}: not valid TOML ({error})") from None
