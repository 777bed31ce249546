import sys
from pathlib import Path


# each reader imports its parser when called, because the benchmark times this whole
# process and must not count the other reader's import.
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
