# ============================================================================
# test_rom_image.py  Golden image, MISR and words file checks
# ============================================================================

import numpy
import pytest
import scipy.signal

from scripts import rom_image


# ----------------------------------------------------------------------------
# Coefficients and words
# ----------------------------------------------------------------------------
def test_filter_is_symmetric():
    values = rom_image.coefficients()
    assert len(values) == 64
    assert all(isinstance(value, int) for value in values)
    assert values == values[::-1]


def test_centre_taps_full_scale():
    values = rom_image.coefficients()
    assert values[31] == values[32] == 32767
    assert max(values) == 32767
    assert rom_image.words()[31] == rom_image.words()[32] == 0b0111


def test_unity_dc_gain():
    taps = scipy.signal.firwin(64, 0.25)
    expected = 32767 / numpy.max(taps)

    # 64 roundings move the sum by 32 at most
    assert abs(sum(rom_image.coefficients()) - expected) <= 32


def test_twos_complement_codes():
    assert rom_image.twos_complement(-1) == 0xFFFF
    assert rom_image.twos_complement(-42) == 0xFFD6
    assert rom_image.twos_complement(32767) == 0x7FFF
    assert rom_image.twos_complement(-32768) == 0x8000
    with pytest.raises(ValueError):
        rom_image.twos_complement(32768)


def test_word_bit_order_and_sign():
    values = rom_image.coefficients()
    image = rom_image.words()

    # -42 is 0xffd6, 15605 is 0x3cf5, -6710 is 0xe5ca
    assert values[0] == -42 and image[0] == 0b1111
    assert values[29] == 15605 and image[29] == 0b0011
    assert values[26] == -6710 and image[26] == 0b1110

    for value, word in zip(values, image):
        assert bool(word & 0b1000) == (value < 0)


def test_cell_location():
    # word 29 (0011) is row 7, column 1; word 26 (1110) is row 6, column 2
    assert [rom_image.cell_bit(group, 1, 7) for group in range(4)] == [1, 1, 0, 0]
    assert [rom_image.cell_bit(group, 2, 6) for group in range(4)] == [0, 1, 1, 1]
    with pytest.raises(ValueError):
        rom_image.cell_bit(0, 4, 0)


def test_words_at_other_bits():
    # tap 0 is -42, code 0xffd6
    assert rom_image.words(12) == rom_image.words()
    assert [rom_image.words(shift)[0] for shift in (12, 8, 4, 0)] == [0xF, 0xF, 0xD, 0x6]
    with pytest.raises(ValueError):
        rom_image.words(13)


def test_read_order():
    order = rom_image.read_order()
    assert order[:10] == [0, 4, 1, 5, 2, 6, 3, 7, 8, 12]
    assert sorted(order) == list(range(64))


# ----------------------------------------------------------------------------
# MISR
# ----------------------------------------------------------------------------
def test_misr_first_step():
    # taps 15, 14, 12 and 3 are all 1, so feedback is 0; shifted 0xfffe xor 0101
    assert rom_image.misr_step(0xFFFF, 0b0101) == 0xFFFB


@pytest.mark.parametrize("bit, expected", [(15, 0x0001), (14, 0x8001), (13, 0x4000),
                                           (12, 0x2001), (3, 0x0011), (2, 0x0008)])
def test_misr_taps(bit, expected):
    assert rom_image.misr_step(1 << bit, 0) == expected


def test_signature_sees_every_bit():
    golden = rom_image.signature()
    assert golden == 0x6474

    golden_image = rom_image.words()
    for address in range(64):
        for bit in range(4):
            image = list(golden_image)
            image[address] ^= 1 << bit
            assert rom_image.signature(image) != golden, (address, bit)


# ----------------------------------------------------------------------------
# Self-test coverage
# ----------------------------------------------------------------------------
def test_golden_coverage():
    report = rom_image.coverage()
    totals = {kind: entry.total for kind, entry in report.items()}
    assert totals == {"cell": 256, "q_stuck": 8, "address_stuck": 12, "wordline": 16,
                      "column_select": 4, "bitline": 16, "uniform_read": 2}
    for entry in report.values():
        assert entry.caught == entry.total and entry.missed == []


def test_aliasing_image_hides_all_zero_read():
    # Bit 0 at read 0 and bit 1 at read 1 cancel in the MISR, because the
    # first error has only shifted up by one and reached no tap. Reads 0 and
    # 1 are addresses 0 and 4.
    image = [0] * 64
    image[0], image[4] = 0b0001, 0b0010
    assert rom_image.signature(image) == rom_image.signature([0] * 64)

    assert rom_image.coverage(image)["uniform_read"] == (1, 2, [(0,)])
    assert rom_image.coverage()["uniform_read"] == (2, 2, [])


def test_zero_image():
    report = rom_image.coverage([0] * 64)
    assert report["q_stuck"] == (4, 8, [(0, 0), (1, 0), (2, 0), (3, 0)])
    assert report["address_stuck"].caught == 0
    assert report["column_select"].caught == report["bitline"].caught == 0
    assert report["cell"].caught == 256 and report["wordline"].caught == 16
    assert report["uniform_read"] == (1, 2, [(0,)])
    assert rom_image.coverage([0xF] * 64)["uniform_read"] == (1, 2, [(0xF,)])


def test_equal_words_hide_address_faults():
    report = rom_image.coverage([0b0111] * 64)
    assert report["address_stuck"] == (0, 12, [(bit, value) for bit in range(6) for value in (0, 1)])
    assert report["q_stuck"].missed == [(0, 1), (1, 1), (2, 1), (3, 0)]
    assert report["bitline"].missed == [(3, column) for column in range(4)]


def test_row_and_column_placement():
    # each word is its row number, so only A[1:0] faults go unseen
    report = rom_image.coverage([address >> 2 for address in range(64)])
    assert report["address_stuck"].missed == [(0, 0), (0, 1), (1, 0), (1, 1)]

    # column 3 stores zeros, so only its select and bitlines go unseen
    report = rom_image.coverage([0 if address & 3 == 3 else 0xF for address in range(64)])
    assert report["column_select"] == (3, 4, [(3,)])
    assert report["bitline"].missed == [(group, 3) for group in range(4)]


def test_dead_wordline_aliasing():
    # Row 4 of bits 11:8 holds d, 9, 8, c, read at 16, 18, 20 and 22. Reading
    # c gives errors 1, 5, 4 and 0, and the MISR difference runs 1, 2, 1, 2, 0.
    image = rom_image.words(8)
    assert image[16:20] == [0xD, 0x9, 0x8, 0xC]
    report = rom_image.coverage(image)
    assert report["wordline"] == (14, 16, [(4, (0xC,)), (11, (0xD,))])


@pytest.mark.parametrize("image", [[0] * 63, [0] * 65, [0] * 63 + [16], [0] * 63 + [-1], [0] * 63 + [1.0]])
def test_coverage_garbled_image(image):
    with pytest.raises(ValueError):
        rom_image.coverage(image)


# ----------------------------------------------------------------------------
# Words file
# ----------------------------------------------------------------------------
def test_words_file_round_trip(tmp_path):
    path = tmp_path / "rom.words"
    rom_image.write_words(path)
    lines = path.read_text().splitlines()

    assert lines[0].startswith("#") and "scripts/rom_image.py" in lines[0]
    assert len(lines) == 65
    assert lines[1] == "00 f"
    assert lines[30] == "1d 3"
    assert rom_image.load_words(path) == rom_image.words()


def test_words_file_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        rom_image.load_words(tmp_path / "absent.words")


@pytest.mark.parametrize("line, replacement", [
    ("3f f", None),
    ("1d 3", "1d g"),
    ("1d 3", "1d 1f"),
    ("1d 3", "1e 3"),
])
def test_words_file_garbled(tmp_path, line, replacement):
    path = tmp_path / "rom.words"
    rom_image.write_words(path)
    lines = path.read_text().splitlines()
    index = lines.index(line)
    if replacement is None:
        del lines[index]
    else:
        lines[index] = replacement
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(ValueError):
        rom_image.load_words(path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_command_line(tmp_path, capsys):
    path = tmp_path / "rom.words"
    assert rom_image.main(["words", str(path)]) == 0
    assert rom_image.load_words(path) == rom_image.words()

    rom_image.main(["show"])
    output = capsys.readouterr().out
    assert "     1f        32767  7fff  0111" in output
    assert output.rstrip().endswith("signature 6474")


def test_coverage_command(capsys):
    assert rom_image.main(["coverage"]) == 0
    output = capsys.readouterr().out
    for title in ("bits 15:12", "bits 11:8", "bits 7:4", "bits 3:0"):
        assert title in output.splitlines()[0]
    assert "flipped cell               256/256     256/256     256/256     256/256" in output
    assert "dead wordline                16/16       14/16       13/16       16/16" in output
    assert "bits 15:12  none" in output
    assert "bits 7:4    WL9 dead, reading 0100" in output
