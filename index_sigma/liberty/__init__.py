from .edit import merge, scale, subset
from .grammar import parse_file, parse_text
from .header import Header, OperatingConditions, Unit, read_header
from .reader import cell_names, cell_tables, read_library
from .table import lookup, lookup1, table_lookup
from .tree import (Attribute, ComplexAttribute, Group, LibertyError, as_float, as_floats,
                   as_string, convert, format_liberty)
from .writer import Cell, Library, Pin, Table, Timing, library_text, write_library

__all__ = [
    "Attribute", "Cell", "ComplexAttribute", "Group", "Header", "Library", "LibertyError",
    "OperatingConditions", "Pin", "Table", "Timing", "Unit", "as_float", "as_floats",
    "as_string", "cell_names", "cell_tables", "convert", "format_liberty", "library_text",
    "lookup", "lookup1", "merge", "parse_file", "parse_text", "read_header", "read_library",
    "scale", "subset", "table_lookup", "write_library",
]
