import math
import os
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import characterise  # noqa: E402

CASES = os.path.join(HERE, "cases")
NETLIST = os.path.join(CASES, "characterise_netlist.spice")
KT_300 = 1.380649e-23 * 300.0


def header(tmp_path, corner):
    path = tmp_path / "header.spice"
    text = open(os.path.join(CASES, "characterise_header.spice")).read()
    library = os.path.join(CASES, "characterise_corner_cap.lib")
    path.write_text(text.replace("CAPLIB", library).replace("cap_wcs", f"cap_{corner}"))
    return str(path)


def test_figures_are_read_and_the_last_value_kept():
    text = "p1 = 0.96479\nnoise analysis\nweight = 1.9e-01\nweight = -2.5E-1\nstatus = done\n"
    assert characterise.parse_figures(text) == {"p1": 0.96479, "weight": -0.25}


def test_area_density_follows_the_selected_section(tmp_path):
    assert characterise.cmim_area_density(header(tmp_path, "wcs")) == pytest.approx(1.65e-15)
    assert characterise.cmim_area_density(header(tmp_path, "typ")) == pytest.approx(1.5e-15)


def test_missing_section_or_selection_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.cmim_area_density(header(tmp_path, "bcs"))
    empty = tmp_path / "empty.spice"
    empty.write_text(".option reltol=1e-4\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.cmim_area_density(str(empty))


def test_capacitors_of_integrator1_alone():
    c1, cs = characterise.integrator_capacitors(NETLIST, 1.5e-15)
    unit = 1.5e-15 * 400 + 40e-18 * 80
    assert c1 == pytest.approx(4 * unit)
    assert cs == pytest.approx(1.5e-15 * 100 + 40e-18 * 40)


def test_reference_charge_and_ballast_capacitors_are_neither_c1_nor_cs(tmp_path):
    text = open(NETLIST).read()
    added = ("X16 k_p sap_b", "X17 k_n san_b", "X18 vss sap_b", "X19 vss san_b")
    assert all(f"{line} cap_cmim" in text for line in added)
    without = tmp_path / "without.spice"
    without.write_text("\n".join(line for line in text.split("\n") if not line.startswith(added)))
    assert characterise.integrator_capacitors(NETLIST, 1.5e-15) == \
        pytest.approx(characterise.integrator_capacitors(str(without), 1.5e-15))


@pytest.mark.parametrize("smaller", ["outp", "outn"])
def test_smaller_side_of_c1_is_taken(tmp_path, smaller):
    text = open(NETLIST).read()
    lines = text.split("\n")
    index = next(number for number, line in enumerate(lines) if line.startswith("X") and f" {smaller} vss" in line
                 and "integrator1" in "\n".join(lines[:number]) and "l=20u" in line)
    del lines[index]
    path = tmp_path / "netlist.spice"
    path.write_text("\n".join(lines))
    c1, _ = characterise.integrator_capacitors(str(path), 1.5e-15)
    assert c1 == pytest.approx(3 * (1.5e-15 * 400 + 40e-18 * 80))


def test_missing_or_garbled_capacitors_fail(tmp_path):
    text = open(NETLIST).read()
    missing = tmp_path / "missing.spice"
    missing.write_text(text.replace("sbn_t sbn_b cap_cmim", "sbn_t sbn_x cap_cmim"))
    with pytest.raises(characterise.CharacteriseError):
        characterise.integrator_capacitors(str(missing), 1.5e-15)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("X1 outp vss cap_cmim l=20u", "X1 outp vss cap_cmim l=twenty"))
    with pytest.raises(characterise.CharacteriseError):
        characterise.integrator_capacitors(str(garbled), 1.5e-15)
    absent = tmp_path / "absent.spice"
    absent.write_text(text.replace("integrator1", "integrator9"))
    with pytest.raises(characterise.CharacteriseError):
        characterise.integrator_capacitors(str(absent), 1.5e-15)


def test_ktc_noise_known_answer():
    # (1 - p1)^2 2kT/Cs + (1 - p1) kT/C1 a side, twice for the difference
    expected = math.sqrt(2 * (0.03 ** 2 * 2 * KT_300 / 0.3e-12 + 0.03 * KT_300 / 4.85e-12))
    assert expected == pytest.approx(10.047e-6, rel=1e-3)
    assert characterise.ktc_noise(0.97, 4.85e-12, 0.3e-12, 300.0) == pytest.approx(expected, rel=1e-9)
    assert characterise.ktc_noise(0.97, 4.85e-12, 0.15e-12, 300.0) > 1.2 * expected


def test_deck_takes_the_corner_after_its_title(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("a bench\n.param dc = 0.25\n.include $ROOT/circuit/modulator.sp\n.end\n")
    text = characterise.deck_text(str(bench), "h.spice", "n.spice", [(".param dc = 0.25", ".param dc = -0.15")])
    lines = text.split("\n")
    assert lines[:3] == ["a bench", ".include h.spice", ".include n.spice"]
    assert ".param dc = -0.15" in lines
    assert f".include {characterise.ROOT}/circuit/modulator.sp" in lines
    with pytest.raises(characterise.CharacteriseError):
        characterise.deck_text(str(bench), "h.spice", "n.spice", [(".param dc = 0.5", ".param dc = 0")])


def test_deck_with_an_error_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.run_deck("broken deck\nr1 a 0 1k\nxbad a b nosuchcell\n.end\n", str(tmp_path), "broken")


def test_deck_figures_are_returned(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert characterise.run_deck(deck, str(tmp_path), "divider")["half"] == pytest.approx(0.75)


def test_missing_figure_or_value_out_of_range_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.need({}, "p1", "integrator")
    with pytest.raises(characterise.CharacteriseError):
        characterise.need({"p1": -1.0}, "p1", "integrator", 0.5, 1.0)
    assert characterise.need({"p1": 0.97}, "p1", "integrator", 0.5, 1.0) == 0.97


# PARAMETER BLOCK

AWKWARD = {"p1": 0.1 + 0.2, "p2": 1.0 / 3.0, "a": 0.19653211, "a_full": 0.19124, "gain_input": 1.857341234567,
           "gain_reference": 1.70740, "cs2_kick": 0.014655, "offset": -3.418712345e-4, "noise": 3.2031e-4 * 3,
           "ktc_noise": 1.133e-05, "leak": 5.509712345678901e-06, "seed": 6}


def test_block_reads_back_every_digit():
    block = characterise.parameter_block(AWKWARD)
    assert block.startswith("modulator #(.p1(0.30000000000000004), .p2(0.3333333333333333), ")
    assert block.endswith(".seed(6))")
    assert characterise.read_parameter_block(block) == AWKWARD
    rounded = {name: float(f"{value:.4g}") for name, value in AWKWARD.items()}
    assert characterise.read_parameter_block(block) != rounded


def test_block_carries_the_start_when_given():
    started = {**AWKWARD, "v1_start": 0.005, "v2_start": -0.004}
    block = characterise.parameter_block(started)
    assert block.endswith(".seed(6), .v1_start(0.005), .v2_start(-0.004))")
    assert characterise.read_parameter_block(block) == started


def test_last_block_in_a_log_is_read():
    first = characterise.parameter_block(AWKWARD)
    second = characterise.parameter_block({**AWKWARD, "seed": 2, "a": 0.2})
    parameters = characterise.read_parameter_block(f"p1 = 0.3\n{first}\nsndr_db = 72.0\n  {second}\n")
    assert parameters["seed"] == 2 and parameters["a"] == 0.2


def test_block_without_a_parameter_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.parameter_block({name: value for name, value in AWKWARD.items() if name != "leak"})


@pytest.mark.parametrize("old, new", [
    (".leak(5.509712345678901e-06), ", ""),
    (".a(0.19653211)", ".a(0.19653211), .a(0.2)"),
    (".a(0.19653211)", ".a(np.float64(0.19653211))"),
    (".a(0.19653211)", ".a(0.1965 3211)"),
    (".a(0.19653211)", ".a(nan)"),
    (".seed(6)", ".seed(6.0)"),
    (".seed(6)", ".seed(6), .gain(2.0)"),
    (", .p2(", ", , .p2("),
    ("))", ")"),
])
def test_garbled_block_fails(old, new):
    block = characterise.parameter_block(AWKWARD)
    assert block.count(old) == 1
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_parameter_block(block.replace(old, new))


def test_log_without_a_block_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_parameter_block("p1 = 0.96\nsndr_db = 72.0\n")


# SETTLED COMMON MODES

def common_mode_file(tmp_path, settled, step=((0.86, 0.02), (0.09, 0.9)), cycles=48, swap=False):
    """A wrdata file whose pair means follow c[j+1] = M c[j] + b towards settled, with a ripple."""
    step = numpy.array(step)
    offset = (numpy.eye(2) - step) @ numpy.array(settled)
    pair = numpy.zeros(2)
    lines = []
    ramp = numpy.linspace(-1e-3, 1e-3, characterise.SAMPLES_PER_CYCLE)
    for cycle in range(cycles):
        if cycle % 2 == 0 and cycle > 0:
            pair = step @ pair + offset
        ripple = 2e-3 if cycle % 2 == 0 else -2e-3
        cm1, cm2 = pair + ripple
        if swap:
            cm1, cm2 = cm2, cm1
        for sample, shape in enumerate(ramp):
            time = (cycle * characterise.SAMPLES_PER_CYCLE + sample) * 3.90625e-9
            lines.append(f" {time:.10e}  {cm1 + shape:.10e}  {time:.10e}  {cm2 + shape:.10e} ")
    path = tmp_path / "integrator_cm.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_settled_common_modes_known_answer(tmp_path):
    means = characterise.read_common_modes(common_mode_file(tmp_path, (0.018, 0.021)))
    cm1, cm2 = characterise.settled_common_modes(means)
    assert cm1 == pytest.approx(0.018, abs=1e-6)
    assert cm2 == pytest.approx(0.021, abs=1e-6)
    # The last cycles are still far from it, so reading them would miss by millivolts.
    assert abs(means[-1][1] - 0.021) > 2e-3


def test_settled_common_modes_keep_their_order(tmp_path):
    means = characterise.read_common_modes(common_mode_file(tmp_path, (0.018, 0.021), swap=True))
    cm1, cm2 = characterise.settled_common_modes(means)
    assert cm1 == pytest.approx(0.021, abs=1e-6)
    assert cm2 == pytest.approx(0.018, abs=1e-6)


def test_common_modes_that_do_not_settle_fail(tmp_path):
    means = characterise.read_common_modes(common_mode_file(tmp_path, (0.018, 0.021), step=((1.02, 0.0), (0.0, 0.9))))
    with pytest.raises(characterise.CharacteriseError):
        characterise.settled_common_modes(means)


def test_short_missing_or_garbled_common_mode_file_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_common_modes(common_mode_file(tmp_path, (0.018, 0.021), cycles=20))
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_common_modes(str(tmp_path / "none.txt"))
    path = common_mode_file(tmp_path, (0.018, 0.021))
    lines = open(path).read().split("\n")
    lines[30000] = lines[30000].replace("e-0", "x-0", 1)
    open(path, "w").write("\n".join(lines))
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_common_modes(path)
    lines[30000] = " 1.0 2.0 3.0"
    open(path, "w").write("\n".join(lines))
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_common_modes(path)
