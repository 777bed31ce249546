import functools
import hashlib
import os
import re
from pathlib import Path

# .include PATH, .inc PATH and .lib PATH SECTION, the path bare or in double quotes. a .lib
# line with one word opens a section and names no file.
_INCLUDE = re.compile(
    r'^(?P<head>[ \t]*\.(?:include|inc)[ \t]+)(?:"(?P<quoted>[^"\n]+)"|(?P<bare>[^\s"]+))'
    r'|^(?P<lib>[ \t]*\.lib[ \t]+)(?:"(?P<lib_quoted>[^"\n]+)"|(?P<lib_bare>[^\s"]+))'
    r'(?=[ \t]+\S)',
    re.IGNORECASE | re.MULTILINE)


class StampError(RuntimeError):
    """A deck whose included file can't be read, or that includes itself."""


def _read(path):
    try:
        return Path(path).read_bytes()
    except OSError as error:
        raise StampError(f"included file {str(path)!r} can't be read: {error}") from None


@functools.lru_cache(maxsize=None)
def _file_hash(path, mtime, size, trail):
    text = _read(path).decode("utf-8", errors="surrogateescape")
    portable_text = _portable(text, Path(path).parent, trail + (path,))
    return hashlib.sha256(portable_text.encode("utf-8", errors="surrogateescape")).hexdigest()


def file_hash(path, trail=()):
    """SHA-256 of a SPICE file whose own include paths are replaced as portable() does."""
    path = os.path.realpath(path)
    if path in trail:
        raise StampError(f"{path} includes itself")
    try:
        status = os.stat(path)
    except OSError as error:
        raise StampError(f"included file {path!r} can't be read: {error}") from None
    return _file_hash(path, status.st_mtime_ns, status.st_size, tuple(trail))


def _portable(text, folder, trail):
    def replace(match):
        name = next(match[group] for group in ("quoted", "bare", "lib_quoted", "lib_bare")
                    if match[group] is not None)
        target = Path(name) if Path(name).is_absolute() else Path(folder) / name
        head = match["head"] if match["head"] is not None else match["lib"]
        return f'{head}"sha256:{file_hash(target, trail)}"'

    return _INCLUDE.sub(replace, text)


def portable(text, folder="."):
    """Deck text with the path of every included file replaced by that file's hash, so that
    the same deck filled in two folders, or on two machines, reads the same. A relative path
    is taken from folder, and a path inside an included file from that file's folder."""
    return _portable(text, folder, ())


def stamp(deck, *parts, folder="."):
    """SHA-256 of a deck made portable and of the further parts (text), each part framed by
    its length so that no two lists of parts run together alike."""
    digest = hashlib.sha256()
    for part in (portable(deck, folder), *parts):
        if not isinstance(part, str):
            raise StampError(f"a stamp part must be text, not {type(part).__name__}")
        data = part.encode("utf-8", errors="surrogateescape")
        digest.update(len(data).to_bytes(8, "big"))
        digest.update(data)
    return digest.hexdigest()
