import functools
import hashlib
import json
import math
import numbers
import os
import re
import tempfile
from pathlib import Path

from .stamp import StampError, file_hash, stamp

# key parts and format
PARTS = ("deck", "commands", "includes", "ngspice_version", "goals")
FORMAT = 2

_KEY = re.compile(r"[0-9a-f]{64}")


class CacheError(RuntimeError):
    """Parts that can't be keyed, or a value that can't be stored."""


def _sha256_file(path):
    digest = hashlib.sha256()
    try:
        with open(path, "rb") as stream:
            for block in iter(lambda: stream.read(1 << 20), b""):
                digest.update(block)
    except OSError as error:
        raise CacheError(f"included file {str(path)!r} can't be read: {error}") from None
    return digest.hexdigest()


@functools.lru_cache(maxsize=None)
def source_hash() -> str:
    """SHA-256 over every .py file under index_sigma/spice/, once per process."""
    folder = Path(__file__).resolve().parent
    digest = hashlib.sha256()
    for relative in sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*.py")):
        digest.update(relative.encode() + b"\0")
        digest.update(_sha256_file(folder / relative).encode() + b"\0")
    return digest.hexdigest()


def _plain(value, where, whole_numbers=False):
    """value in plain JSON types.

    Numbers become floats, so that a threshold of 30 and of 30.0 key alike. With
    whole_numbers (for stored values) integers stay integers. A non-finite number or
    a value without a JSON form raises CacheError.
    """
    if value is None or isinstance(value, (bool, str)):
        return value
    if whole_numbers and isinstance(value, numbers.Integral):
        return int(value)
    if isinstance(value, numbers.Real):
        number = float(value)
        if not math.isfinite(number):
            raise CacheError(f"{where} holds a non-finite number {value!r}")
        return number
    if isinstance(value, dict):
        result = {}
        for name, item in value.items():
            if not isinstance(name, str):
                raise CacheError(f"{where} has a key {name!r} that is not a string")
            result[name] = _plain(item, f"{where}.{name}", whole_numbers)
        return result
    if isinstance(value, (list, tuple)):
        return [_plain(item, f"{where}[{index}]", whole_numbers)
                for index, item in enumerate(value)]
    raise CacheError(f"{where} holds {value!r} ({type(value).__name__}), which has no JSON form")


def _check_key(key):
    if not isinstance(key, str) or not _KEY.fullmatch(key):
        raise CacheError(f"{key!r} is not a cache key (64 lowercase hex digits)")
    return key


def key(parts: dict) -> str:
    """The cache key (64 hex digits) of one simulated point.

    parts holds exactly these entries:
      deck            the deck text (str)
      commands        the commands sent for the point, in order (list of str):
                      overrides, options, seed, temperature, analysis
      includes        paths of files the deck depends on, whose text is hashed
                      as stamp.file_hash does (a missing file raises CacheError)
      ngspice_version the version string ngspice reported (str)
      goals           the goals asked for, as a list of [name, {argument: value}]
    The key also covers the source of this package, so a change to any of these
    or to the code is a miss. It is a stamp.stamp of the deck, so no path of an
    included file enters it and the same deck in another folder keys alike.
    """
    # check the parts
    if not isinstance(parts, dict):
        raise CacheError(f"parts must be a dict, not {type(parts).__name__}")
    missing = [name for name in PARTS if name not in parts]
    unknown = sorted(set(parts) - set(PARTS))
    if missing or unknown:
        raise CacheError(f"parts must hold exactly {', '.join(PARTS)}; "
                         f"missing: {missing or 'none'}, unknown: {unknown or 'none'}")
    deck = parts["deck"]
    if not isinstance(deck, str):
        raise CacheError(f"deck must be text, not {type(deck).__name__}")
    commands = parts["commands"]
    if not isinstance(commands, (list, tuple)) or not all(isinstance(c, str) for c in commands):
        raise CacheError(f"commands must be a list of strings, not {commands!r}")
    version = parts["ngspice_version"]
    if not isinstance(version, str) or not version:
        raise CacheError(f"ngspice_version must be a non-empty string, not {version!r}")
    includes = parts["includes"]
    if isinstance(includes, (str, os.PathLike)) or not isinstance(includes, (list, tuple)):
        raise CacheError(f"includes must be a list of paths, not {includes!r}")
    goals = parts["goals"]
    if not isinstance(goals, (list, tuple)):
        raise CacheError(f"goals must be a list of [name, {{arguments}}], not {goals!r}")

    # canonical goals
    canonical_goals = []
    for index, goal in enumerate(goals):
        if (not isinstance(goal, (list, tuple)) or len(goal) != 2
                or not isinstance(goal[0], str) or not isinstance(goal[1], dict)):
            raise CacheError(f"goals[{index}] must be [name, {{arguments}}], not {goal!r}")
        canonical_goals.append([goal[0], _plain(goal[1], f"goals[{index}]")])

    # one canonical document beside the portable deck
    try:
        hashes = [file_hash(path) for path in includes]
        document = {
            "format": FORMAT,
            "commands": list(commands),
            "includes": hashes,
            "ngspice_version": version,
            "goals": canonical_goals,
            "source": source_hash(),
        }
        text = json.dumps(document, sort_keys=True, separators=(",", ":"), ensure_ascii=False,
                          allow_nan=False)
        return stamp(deck, text)
    except StampError as error:
        raise CacheError(str(error)) from None


def _refuse_constant(name):
    raise ValueError(f"non-finite number {name}")


class Cache:
    """JSON results under folder, one file per key.

    Cache(None) or bypass=True never hits and never stores.
    """

    def __init__(self, folder, bypass=False):
        self.folder = None if folder is None else Path(folder)
        self.bypass = bool(bypass)

    @property
    def enabled(self):
        return self.folder is not None and not self.bypass

    def path(self, key):
        _check_key(key)
        if self.folder is None:
            raise CacheError("this cache has no folder")
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key) -> "dict | None":
        """The stored value, or None on a miss. A corrupt entry is removed and is a miss."""
        _check_key(key)
        if not self.enabled:
            return None
        path = self.path(key)
        try:
            data = path.read_bytes()
        except FileNotFoundError:
            return None
        try:
            value = json.loads(data.decode("utf-8"), parse_constant=_refuse_constant)
            if not isinstance(value, dict):
                raise ValueError("not a JSON object")
        except ValueError:  # corrupt entry
            try:
                path.unlink()
            except FileNotFoundError:
                pass
            return None
        return value

    def put(self, key, value: dict):
        """Store value atomically.

        A value holding a non-finite float raises CacheError, even when the cache is bypassed.
        """
        _check_key(key)
        if not isinstance(value, dict):
            raise CacheError(f"a cached value must be a dict, not {type(value).__name__}")
        text = json.dumps(_plain(value, "value", whole_numbers=True), sort_keys=True,
                          allow_nan=False, ensure_ascii=False)
        if not self.enabled:
            return

        # temporary file, then rename
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        descriptor, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{key}.",
                                                 suffix=".tmp")
        try:
            with os.fdopen(descriptor, "w", encoding="utf-8") as stream:
                stream.write(text)
                stream.flush()
                os.fsync(stream.fileno())
            os.replace(temporary, path)
        except BaseException:
            try:
                os.unlink(temporary)
            except FileNotFoundError:
                pass
            raise


def cached_run(cache, parts, compute):
    """compute()'s value for parts, from the cache when it holds one.

    The value is stored only when compute() returns. When it raises, nothing is
    stored and the exception propagates.
    """
    point = key(parts)
    value = cache.get(point)
    if value is not None:
        return value
    value = compute()
    cache.put(point, value)
    return value
