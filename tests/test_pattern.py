"""Stored pattern of the macro and its three views."""

import pytest

from taprow.macro import pattern
from taprow.macro.pattern import (MIXED_SEED, PatternError, StoredPattern, column_instance, storage_nodes,
                                  storage_paths)

SIZES = [(16, 4), (24, 6)]
VDD = 1.8


def hand_pattern() -> StoredPattern:
    words = [0b0011] * 16
    words[3] = 0b0101
    words[14], words[15] = 0b1111, 0
    return StoredPattern(16, 4, tuple(words))


def ic_round_trip(table: StoredPattern) -> StoredPattern:
    return pattern.from_ic_lines(table.ic_lines("xmacro", VDD), "xmacro", VDD, table.rows, table.width)


def start_round_trip(table: StoredPattern) -> StoredPattern:
    return pattern.from_start_entries(table.start_entries(), table.rows, table.width)


def verilog_round_trip(table: StoredPattern) -> StoredPattern:
    return pattern.from_verilog_initial(table.verilog_initial(), table.rows, table.width)


VIEWS = {"ic": ic_round_trip, "start": start_round_trip, "verilog": verilog_round_trip}


def test_names():
    print("netlist names: column instance, storage nodes and lowercase paths")
    assert pattern.COLUMN_INSTANCE == "Xcolumn"
    assert column_instance(3) == "Xcolumn3"
    assert storage_nodes(12) == ("Q12", "QB12")
    assert storage_paths(12, 3) == ("xcolumn3.q12", "xcolumn3.qb12")
    with pytest.raises(PatternError):
        column_instance(-1)
    with pytest.raises(PatternError):
        storage_nodes(1.0)


@pytest.mark.parametrize("rows, width", SIZES)
@pytest.mark.parametrize("view", VIEWS)
def test_views_round_trip(view, rows, width):
    print(f"{view} view of the default table at R {rows} W {width} reads back as the table")
    table = StoredPattern.default(rows, width)
    assert VIEWS[view](table) == table


@pytest.mark.parametrize("rows, width", SIZES)
def test_views_agree_node_by_node(rows, width):
    print(f"R {rows} W {width}: .ic value, start entry and Verilog bit agree at every node")
    table = StoredPattern.default(rows, width)
    ic = {}
    for line in table.ic_lines("xmacro", VDD):
        for entry in line.split()[1:]:
            node, value = entry.split("=")
            ic[node] = value
    start = table.start_entries()
    assert len(ic) == len(start) == 2 * rows * width
    verilog = [line.strip() for line in table.verilog_initial().splitlines()[1:-1]]
    for row in range(rows):
        bits = verilog[row].split("'b")[1].rstrip(";")
        for column in range(width):
            true, complement = storage_paths(row, column)
            high = bits[width - 1 - column] == "1"
            assert ic[f"v(xmacro.{true})"] == ("1.8" if high else "0")
            assert ic[f"v(xmacro.{complement})"] == ("0" if high else "1.8")
            assert start[true] == ("vdd" if high else "0")
            assert start[complement] == ("0" if high else "vdd")
            assert table.bit(row, column) == int(high)


@pytest.mark.parametrize("rows, width", SIZES)
def test_table_file_round_trip(tmp_path, rows, width):
    print(f"table file at R {rows} W {width} reads back as the table")
    table = StoredPattern.default(rows, width)
    path = tmp_path / "pattern.txt"
    table.write(path)
    lines = path.read_text().splitlines()
    assert lines[0] == f"rows {rows} width {width}"
    assert len(lines) == rows + 1
    assert pattern.read(path) == table


def test_hand_case():
    print("R 16 W 4 with 0b0101 at row 3: .ic, start entries and Verilog line by hand")
    table = hand_pattern()
    entries = " ".join(table.ic_lines("xmacro", 1.8)).split()
    assert "v(xmacro.xcolumn0.q3)=1.8" in entries
    assert "v(xmacro.xcolumn0.qb3)=0" in entries
    assert "v(xmacro.xcolumn1.q3)=0" in entries
    assert "v(xmacro.xcolumn1.qb3)=1.8" in entries
    start = table.start_entries()
    assert start["xcolumn2.q3"] == "vdd"
    assert start["xcolumn2.qb3"] == "0"
    assert start["xcolumn3.q3"] == "0"
    assert "memory[3] = 4'b0101;" in [line.strip() for line in table.verilog_initial().splitlines()]
    assert [table.bit(3, column) for column in range(4)] == [1, 0, 1, 0]


def test_ic_lines_layout():
    print(".ic lines: 8 nodes a line, instance name lowercased")
    table = hand_pattern()
    lines = table.ic_lines("Xmacro", 1.8)
    assert len(lines) == 2 * 16 * 4 // 8
    assert all(line.startswith(".ic ") and len(line.split()) == 9 for line in lines)
    assert lines[0].split()[1] == "v(xmacro.xcolumn0.q0)=1.8"
    with pytest.raises(PatternError):
        table.ic_lines("xmacro", 0)
    with pytest.raises(PatternError):
        table.ic_lines("x macro", 1.8)


def test_verilog_block_shape():
    print("Verilog block: initial begin, one line a row in row order, end")
    lines = hand_pattern().verilog_initial("mem").splitlines()
    assert lines[0] == "initial begin" and lines[-1] == "end"
    assert len(lines) == 16 + 2
    assert lines[1].strip() == "mem[0] = 4'b0011;"


@pytest.mark.parametrize("rows, width", SIZES)
def test_default_rails(rows, width):
    print(f"default table at R {rows} W {width}: all zeros at row R-1, all ones at row R-2")
    table = StoredPattern.default(rows, width)
    assert table.all_zero_rows() == (rows - 1,)
    assert table.all_one_rows() == (rows - 2,)
    assert table.words[rows - 1] == 0
    assert table.words[rows - 2] == 2 ** width - 1


def test_default_rows_asked():
    print("default table with rows asked: all zeros at 0 and 5, all ones at 7")
    table = StoredPattern.default(16, 4, zero_rows=(0, 5), one_rows=(7,))
    assert table.all_zero_rows() == (0, 5)
    assert table.all_one_rows() == (7,)


@pytest.mark.parametrize("rows, width", SIZES + [(256, 4), (16, 16), (256, 16)])
def test_mixed_words(rows, width):
    print(f"R {rows} W {width}: every other row holds a mixed word")
    table = StoredPattern.default(rows, width)
    for row, word in enumerate(table.words):
        if row not in (rows - 1, rows - 2):
            assert 0 < word < 2 ** width - 1, (row, word)


@pytest.mark.parametrize("rows, width", [(16, 4), (24, 6), (64, 8), (128, 16), (256, 16)])
def test_mixed_word_and_its_complement(rows, width):
    print(f"R {rows} W {width}: the second mixed row holds the complement of the first")
    table = StoredPattern.default(rows, width)
    assert table.complement_pair() == (0, 1)
    assert table.words[0] ^ table.words[1] == 2 ** width - 1
    moved = StoredPattern.default(rows, width, zero_rows=(0,), one_rows=(2,))
    assert moved.complement_pair() == (1, 3)


def test_no_complement_pair_fails():
    print("a table with no mixed word whose complement is stored fails to give a pair")
    words = [0b0011] * 16
    words[14], words[15] = 0b1111, 0
    with pytest.raises(PatternError, match="complement of a mixed word"):
        StoredPattern(16, 4, tuple(words)).complement_pair()
    print("  and with the complement stored, the pair is the first row and the complement's row")
    words[9] = 0b1100
    assert StoredPattern(16, 4, tuple(words)).complement_pair() == (0, 9)


def test_fixed_seed():
    print(f"seed {MIXED_SEED} gives the same table twice")
    assert StoredPattern.default(24, 6) == StoredPattern.default(24, 6)
    assert StoredPattern.default(24, 6).words == StoredPattern.default(24, 6).words
    assert len(set(StoredPattern.default(256, 16).words)) > 2


@pytest.mark.parametrize("rows, width", [(16, 4), (256, 4), (16, 16), (256, 16)])
def test_size_limits_held(rows, width):
    print(f"R {rows} W {width} is inside the limits")
    table = StoredPattern.default(rows, width)
    assert (table.rows, table.width) == (rows, width)


@pytest.mark.parametrize("rows, width", [(15, 4), (257, 4), (16, 3), (16, 17), (16.0, 4), (16, True)])
def test_size_limits_broken(rows, width):
    print(f"R {rows!r} W {width!r} fails in the table and in the default")
    with pytest.raises(PatternError):
        StoredPattern(rows, width, (0,) * 16)
    with pytest.raises(PatternError):
        StoredPattern.default(rows, width)


@pytest.mark.parametrize("count", [15, 17])
def test_wrong_word_count(count):
    print(f"{count} words for 16 rows fail")
    with pytest.raises(PatternError, match=f"{count} words"):
        StoredPattern(16, 4, (0,) * count)


@pytest.mark.parametrize("word", [16, -1, 1.0])
def test_word_out_of_range(word):
    print(f"word {word!r} at row 5 of a 4-bit table fails naming the row and value")
    words = [0] * 16
    words[5] = word
    with pytest.raises(PatternError, match=rf"row 5: word {word!r}"):
        StoredPattern(16, 4, tuple(words))


def test_widest_word_held():
    print("word 0b1111 fits in 4 bits")
    assert StoredPattern(16, 4, (15,) * 16).all_one_rows() == tuple(range(16))


@pytest.mark.parametrize("zero_rows, one_rows", [((3,), (3,)), ((3, 4), (5, 4)), ((16,), (1,)), ((1,), (-1,)),
                                                 ((2,), ()), ((), (2,))])
def test_default_rows_rejected(zero_rows, one_rows):
    print(f"zero rows {zero_rows} and one rows {one_rows} fail at R 16")
    with pytest.raises(PatternError):
        StoredPattern.default(16, 4, zero_rows=zero_rows, one_rows=one_rows)


def test_bit_outside():
    print("bit outside the table fails")
    table = hand_pattern()
    with pytest.raises(PatternError):
        table.bit(16, 0)
    with pytest.raises(PatternError):
        table.bit(0, 4)


def test_ic_missing_node():
    print(".ic lines without v(xmacro.xcolumn3.qb15) fail naming it")
    lines = hand_pattern().ic_lines("xmacro", VDD)
    lines[-1] = lines[-1].rsplit(" ", 1)[0]
    with pytest.raises(PatternError, match=r"v\(xmacro\.xcolumn3\.qb15\) has no value"):
        pattern.from_ic_lines(lines, "xmacro", VDD, 16, 4)


def test_ic_missing_line():
    print(".ic lines with the last line left off fail")
    lines = hand_pattern().ic_lines("xmacro", VDD)
    with pytest.raises(PatternError, match="has no value"):
        pattern.from_ic_lines(lines[:-1], "xmacro", VDD, 16, 4)
    with pytest.raises(PatternError, match="has no value"):
        pattern.from_ic_lines([], "xmacro", VDD, 16, 4)


def test_ic_node_twice():
    print(".ic node given twice fails")
    lines = hand_pattern().ic_lines("xmacro", VDD)
    lines.append(".ic v(xmacro.xcolumn0.q3)=1.8")
    with pytest.raises(PatternError, match="given twice"):
        pattern.from_ic_lines(lines, "xmacro", VDD, 16, 4)


@pytest.mark.parametrize("value", ["0.9", "1.9", "abc"])
def test_ic_value_not_a_rail(value):
    print(f".ic value {value} fails")
    text = "\n".join(hand_pattern().ic_lines("xmacro", VDD))
    text = text.replace("v(xmacro.xcolumn0.q3)=1.8", f"v(xmacro.xcolumn0.q3)={value}")
    with pytest.raises(PatternError, match=value):
        pattern.from_ic_lines(text, "xmacro", VDD, 16, 4)


@pytest.mark.parametrize("level", ["1.8", "0"])
def test_ic_q_equal_to_qb(level):
    print(f".ic with Q3 and QB3 of column 0 both at {level} fails")
    text = "\n".join(hand_pattern().ic_lines("xmacro", VDD))
    text = text.replace("v(xmacro.xcolumn0.q3)=1.8", f"v(xmacro.xcolumn0.q3)={level}")
    text = text.replace("v(xmacro.xcolumn0.qb3)=0", f"v(xmacro.xcolumn0.qb3)={level}")
    with pytest.raises(PatternError, match="both hold"):
        pattern.from_ic_lines(text, "xmacro", VDD, 16, 4)


@pytest.mark.parametrize("line", [".ic", "ic v(xmacro.xcolumn0.q0)=0", ".ic v(xmacro.xcolumn0.q0)",
                                  ".ic v(xmacro.xcolumn0.q0)=0 junk", ".ic v(xother.xcolumn0.q0)=0",
                                  ".ic v(xmacro.xcolumn4.q0)=0", ".ic v(xmacro.xcolumn0.q16)=0",
                                  ".ic v(xmacro.xcolumn0.qc0)=0"])
def test_ic_garbled(line):
    print(f".ic line {line!r} fails")
    lines = hand_pattern().ic_lines("xmacro", VDD) + [line]
    with pytest.raises(PatternError, match="line 17"):
        pattern.from_ic_lines(lines, "xmacro", VDD, 16, 4)


def test_ic_other_vdd():
    print(".ic lines at vdd 1.6 read back at 1.6 and fail at 1.8")
    table = StoredPattern.default(16, 4)
    lines = table.ic_lines("xmacro", 1.6)
    assert pattern.from_ic_lines(lines, "xmacro", 1.6, 16, 4) == table
    with pytest.raises(PatternError, match="neither"):
        pattern.from_ic_lines(lines, "xmacro", 1.8, 16, 4)


def test_start_missing_and_twice():
    print("start entries: missing node, node given twice, Q equal to QB, value not a rail")
    entries = hand_pattern().start_entries()

    # leave one node out
    missing = dict(entries)
    del missing["xcolumn1.qb7"]
    with pytest.raises(PatternError, match=r"xcolumn1\.qb7 has no value"):
        pattern.from_start_entries(missing, 16, 4)

    # give one node twice, in another case
    pairs = list(entries.items()) + [("Xcolumn0.Q3", "vdd")]
    with pytest.raises(PatternError, match="given twice"):
        pattern.from_start_entries(pairs, 16, 4)

    # hold Q and QB equal
    equal = dict(entries)
    equal["xcolumn0.qb3"] = "vdd"
    with pytest.raises(PatternError, match="both hold"):
        pattern.from_start_entries(equal, 16, 4)

    # give a value that is not a rail
    for value in ("0.9", 0, "VDD"):
        wrong = dict(entries)
        wrong["xcolumn0.q3"] = value
        with pytest.raises(PatternError, match="neither"):
            pattern.from_start_entries(wrong, 16, 4)


@pytest.mark.parametrize("net", ["xcolumn0.q", "column0.q3", "xcolumn4.q0", "xcolumn0.q16", "xmacro.xcolumn0.q0"])
def test_start_garbled(net):
    print(f"start entry {net!r} fails")
    entries = dict(hand_pattern().start_entries())
    entries[net] = "0"
    with pytest.raises(PatternError, match="start entry"):
        pattern.from_start_entries(entries, 16, 4)


@pytest.mark.parametrize("old, new", [("memory[3] = 4'b0101;", "memory[3] = 4'b01x1;"),
                                      ("memory[3] = 4'b0101;", "memory[3] = 4'b0101"),
                                      ("memory[3] = 4'b0101;", "memory[3] = 4'b101;"),
                                      ("memory[3] = 4'b0101;", "memory[3] = 5'b00101;"),
                                      ("memory[3] = 4'b0101;", "mem[3] = 4'b0101;"),
                                      ("memory[3] = 4'b0101;", "memory[16] = 4'b0101;"),
                                      ("memory[3] = 4'b0101;", "memory[4] = 4'b0101;"),
                                      ("memory[3] = 4'b0101;", "")])
def test_verilog_garbled(old, new):
    print(f"Verilog line {old!r} changed to {new!r} fails")
    text = hand_pattern().verilog_initial().replace(old, new)
    with pytest.raises(PatternError):
        pattern.from_verilog_initial(text, 16, 4)


@pytest.mark.parametrize("cut", ["begin", "end"])
def test_verilog_block_ends(cut):
    print(f"Verilog block without its {cut} line fails")
    lines = hand_pattern().verilog_initial().splitlines()
    lines = lines[1:] if cut == "begin" else lines[:-1]
    with pytest.raises(PatternError, match="initial begin|end"):
        pattern.from_verilog_initial("\n".join(lines), 16, 4)


def test_verilog_wrong_size():
    print("Verilog block of R 16 W 4 read as R 24 W 4 or as R 16 W 6 fails")
    with pytest.raises(PatternError):
        pattern.from_verilog_initial(hand_pattern().verilog_initial(), 24, 4)
    with pytest.raises(PatternError):
        pattern.from_verilog_initial(hand_pattern().verilog_initial(), 16, 6)


@pytest.mark.parametrize("change, line", [
    (lambda lines: lines[:-1], 17),
    (lambda lines: lines[:5], 6),
    (lambda lines: lines + ["16 0000"], 18),
    (lambda lines: lines[:4] + ["3 01x1"] + lines[5:], 5),
    (lambda lines: lines[:4] + ["3 101"] + lines[5:], 5),
    (lambda lines: lines[:4] + ["4 0101"] + lines[5:], 5),
    (lambda lines: ["rows 16"] + lines[1:], 1),
    (lambda lines: ["rows 15 width 4"] + lines[1:], 1),
    (lambda lines: [], 1),
])
def test_table_file_garbled(tmp_path, change, line):
    print(f"table file changed at line {line} fails naming the file and line")
    path = tmp_path / "pattern.txt"
    hand_pattern().write(path)
    path.write_text("".join(f"{text}\n" for text in change(path.read_text().splitlines())))
    with pytest.raises(PatternError, match=rf"pattern\.txt:{line}:"):
        pattern.read(path)


def test_table_file_short(tmp_path):
    print("table file cut after 10 rows fails at line 12")
    table = hand_pattern()
    lines = [f"rows {table.rows} width {table.width}"]
    lines += [f"{row} {word:04b}" for row, word in enumerate(table.words[:10])]
    assert lines[4] == "3 0101"
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PatternError, match=r"short\.txt:12: file ends after 10 of 16 rows"):
        StoredPattern.read(path)
