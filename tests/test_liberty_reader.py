import gzip
import os
from pathlib import Path

import pytest

from fuage.liberty.reader import Attribute, Complex, Group, LibertyError, parse, read_library

SAMPLE = r'''/* header comment
   spanning lines { with a brace } */
library (sample) {
  // line comment
  time_unit : "1ps" ;
  capacitive_load_unit (1, ff);
  define (drive, cell, "string");
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    index_1 ("5, 10");
  }
  cell (A_ASAP7_75t_R) {
    area : 0.2916;
    pin (D) {
      direction : input;
      capacitance : 0.5;
      timing () {
        related_pin : "CLK";
        sdf_cond : "(D, CLK): x";
        when : !Q & CLK
        cell_rise (delay_2x2) {
          values ( \
            "1, 2", \
            "3, 4" \
          );
        }
      }
    }
    statetable ("CLK D", "IQ") {
      table : "L L : - : L , \
               H - : - : N ";
    }
    pin (QN) { direction : output }
  }
}
'''


def walk(group):
    for item in group.items:
        yield item
        if isinstance(item, Group):
            yield from walk(item)


def names(group):
    return [item.name if not isinstance(item, Group) else item.kind for item in walk(group)]


def test_parses_nested_groups_and_attributes():
    library = parse(SAMPLE, "sample.lib")
    assert (library.kind, library.args, library.line) == ("library", ["sample"], 3)
    assert library.attr("time_unit") == '"1ps"'
    assert library.unquoted("time_unit") == "1ps"
    assert library.complexes("capacitive_load_unit") == [Complex("capacitive_load_unit", ["1", "ff"])]
    assert library.complexes("define")[0].args == ["drive", "cell", '"string"']

    template = library.group("lu_table_template", "delay_2x2")
    assert template.complexes("index_1")[0].args == ['"5, 10"']

    cell = library.group("cell")
    assert cell.name == "A_ASAP7_75t_R"
    assert cell.line == 12
    assert cell.attr("area") == "0.2916"
    assert [pin.name for pin in cell.groups("pin")] == ["D", "QN"]

    timing = cell.group("pin", "D").group("timing")
    assert timing.args == []
    assert timing.unquoted("sdf_cond") == "(D, CLK): x"
    assert timing.attr("when") == "!Q & CLK"
    table = timing.group("cell_rise")
    assert table.args == ["delay_2x2"]
    assert table.complexes("values")[0].args == ['"1, 2"', '"3, 4"']

    statetable = cell.group("statetable")
    assert statetable.args == ['"CLK D"', '"IQ"']
    assert statetable.unquoted("table").split() == "L L : - : L , H - : - : N".split()

    assert cell.group("pin", "QN").items == [Attribute("direction", "output")]
    assert library.attr("missing") is None


def test_missing_group_raises():
    cell = parse(SAMPLE).group("cell")
    with pytest.raises(LibertyError, match=r"has no pin \(CLK\) group"):
        cell.group("pin", "CLK")
    with pytest.raises(LibertyError, match="has no ff group"):
        cell.group("ff")


@pytest.mark.parametrize("text, line, message", [
    ('library (x) {\n  a : 1;\n  b 2;\n}\n', 3, "expected ':' or '\\(' after b"),
    ('library (x) {\n  a : "open;\n}\n', 2, "unterminated string"),
    ('library (x) {\n  cell (y) {\n    a : 1;\n}\n', 1, "missing '}' for library"),
    ('library (x) {\n  a (1, , 2);\n}\n', 2, "expected an argument"),
    ('library (x) {\n}\n}\n', 3, "text after the library group"),
    ('cell (x) {\n}\n', 1, "expected 'library'"),
])
def test_syntax_error_names_source_and_line(text, line, message):
    with pytest.raises(LibertyError, match=message) as raised:
        parse(text, "broken.lib")
    assert raised.value.line == line
    assert str(raised.value).startswith(f"broken.lib:{line}: ")


def test_drop_removes_names_at_any_depth_inside_cells():
    text = SAMPLE.replace("library (sample) {", "library (sample) {\n  capacitance : 9;")
    library = parse(text, drop={"values", "capacitance", "index_1"})

    cell = library.group("cell")
    assert "values" not in names(cell)
    assert "capacitance" not in names(cell)
    assert cell.group("pin", "D").group("timing").group("cell_rise").items == []

    # outside cells nothing is dropped
    assert library.attr("capacitance") == "9"
    assert library.group("lu_table_template").complexes("index_1")


SKIPPED = '''library (three) {
  cell (first) { pin (A) { function : "{"; /* } */ } }
  cell (second) {
    pin (B) { direction : input; }
  }
  cell (third) { area : 1; }
}
'''


def test_reads_only_named_cells():
    library = parse(SKIPPED, cells={"second"})
    assert [cell.name for cell in library.groups("cell")] == ["second"]
    assert library.group("cell").line == 3
    assert library.group("cell").group("pin").attr("direction") == "input"

    assert parse(SKIPPED, cells=set()).groups("cell") == []
    assert len(parse(SKIPPED).groups("cell")) == 3


def test_skipped_cell_must_close():
    with pytest.raises(LibertyError, match="missing '}' for cell") as raised:
        parse('library (x) {\n  cell (y) {\n    a : 1;\n', "open.lib", cells=set())
    assert raised.value.line == 2


def test_reads_gzip(tmp_path):
    path = tmp_path / "sample.lib.gz"
    with gzip.open(path, "wt") as stream:
        stream.write(SKIPPED)
    library = read_library(path, cells={"third"})
    assert library.group("cell", "third").attr("area") == "1"
    assert library.source == str(path)


def test_unreadable_file_raises(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib"):
        read_library(tmp_path / "nokit.lib")


def test_shipped_library_one_cell():
    path = (Path(os.environ["FLOW_HOME"]) / "platforms/asap7/lib/NLDM"
            / "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib")
    library = read_library(path, cells={"DFFHQNx1_ASAP7_75t_R"}, drop={"values"})
    assert [cell.name for cell in library.groups("cell")] == ["DFFHQNx1_ASAP7_75t_R"]
    assert library.group("cell").line == 2701
    assert "values" not in names(library.group("cell"))
    assert library.unquoted("time_unit") == "1ps"
