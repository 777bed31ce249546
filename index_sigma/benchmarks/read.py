"""One reader of the parse benchmark, in a process of its own: it prints the cells it read.

It imports nothing but its reader, so the benchmark times the reader and not itself.
"""

import sys
from pathlib import Path


def read_own(path):
    from ..liberty.grammar import parse_file
    return len(parse_file(path).groups("cell"))


def read_liberty_parser(path):
    from liberty.parser import parse_liberty
    return len(parse_liberty(Path(path).read_text()).get_groups("cell"))


READERS = {"index_sigma": read_own, "liberty-parser": read_liberty_parser}


if __name__ == "__main__":
    reader, path = sys.argv[1:]
    print(f"cells {READERS[reader](path)}")
