from pathlib import Path

import pytest

from index_sigma.liberty import grammar, scanner, tree

CASES = Path(__file__).parent / "cases"

# every form the scanner takes, on made-up cells and numbers
PLAIN = (
    '/* made up for the scanner tests */\n'
    'library ("plain") {\n'
    '    define(def_sim_opt,library,string);\n'
    '    time_unit : "1ns" ;\n'
    '    revision : 1ns;\n'
    '    nom_voltage : -1.5e-3; /* between statements */ nom_process : +1.0;\n'
    '    capacitive_load_unit(1.0000000000,"pf");\n'
    '    bus_naming_style : "%s[%d]";\n'
    '    lu_table_template (del_1_2_2)\r\n'
    '    {\r\n'
    '        variable_1 : input_net_transition;\r\n'
    '        index_1 ("0.01, \\\n'
    '1.5");\r\n'
    '    }\r\n'
    '    cell ("a") {\n'
    '        pin (D[3]) { direction : input; }\n'
    '        pin ("Y") {\n'
    '            function : "(!A) \\"quoted\\"";\n'
    '            timing () {\n'
    '                cell_rise ("del_1_2_2") {\n'
    '                    values ( "0.1, 0.2" , \\\n'
    '                             "0.3, 0.4" ) ;\n'
    '                }\n'
    '            }\n'
    '        }\n'
    '    }\n'
    '}\n'
    '/* after the library */\n'
)


def positions(item, found=None):
    found = [] if found is None else found
    found.append((type(item).__name__, item.line, item.column))
    for child in getattr(item, "items", []):
        positions(child, found)
    return found


def test_plain_forms_give_the_grammar_tree_and_positions():
    scanned = scanner.scan(PLAIN)
    assert scanned == grammar.parse_with_grammar(PLAIN)
    assert positions(scanned) == positions(grammar.parse_with_grammar(PLAIN))


def test_plain_forms_keep_their_source_text():
    scanned = scanner.scan(PLAIN)
    assert scanned.value("nom_voltage") == -1.5e-3
    assert scanned.attribute("revision").value_text == "1ns"
    assert scanned.complex_one("capacitive_load_unit").args == ["1.0000000000", '"pf"']
    assert scanned.group("lu_table_template").complex_one("index_1").args == ['"0.01, \\\n1.5"']
    assert scanned.group("cell", "a").group("pin", "D[3]") is not None
    values = scanned.group("cell", "a").group("pin", "Y").group("timing").group("cell_rise")
    assert values.complex_one("values").rows() == [[0.1, 0.2], [0.3, 0.4]]


@pytest.mark.parametrize("text", [
    "",
    "/* only a comment */\n",
    "library (x) { a : 1 }",
    "library (x) { a : 1\n}",
    "library (x) { a : b & c; }",
    "library (x) { a : -b; }",
    "library (x) { a (1 /* c */, 2); }",
    "library (x) { a : 1; } library (y) { }",
    "library (x) { a : 1; }}",
    "library (x) { a : 1;",
    "a : 1;",
    "library (x) { a : 1 2; }",
    'library (x) { a : "open; }',
    "library (x) { a : 1; ; }",
])
def test_other_forms_go_to_the_grammar(text):
    with pytest.raises(scanner.Unsupported):
        scanner.scan(text)


@pytest.mark.parametrize("case", sorted(CASES.glob("liberty_*.lib")))
def test_case_files_read_the_same_either_way(case):
    text = grammar.read_text(case)
    try:
        expected = grammar.parse_with_grammar(text, case)
    except tree.LibertyError:
        with pytest.raises(scanner.Unsupported):
            scanner.scan(text)
        return
    try:
        scanned = scanner.scan(text)
    except scanner.Unsupported:
        assert grammar.parse_text(text, case) == expected
        return
    assert scanned == expected


def test_garbled_input_still_fails_with_line_and_column():
    with pytest.raises(tree.LibertyError, match=r"<text>:1:21: missing ';' after a"):
        grammar.parse_text("library (x) { a : 1 b : 2; }")
