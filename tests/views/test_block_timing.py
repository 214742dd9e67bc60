# ==============================================================================
# test_block_timing.py  Slews on the kept nets of the routed block
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[2]
BLOCK     = ROOT / "build" / "block" / "6_final.odb"
LIBRARIES = {"tt": ROOT / "lib" / "dapper_tt_025C_1v80.lib", "ss": ROOT / "lib" / "dapper_ss_100C_1v60.lib"}
KEEPER    = "dapper_keeper_1"
INOUT_BUG = ROOT / "tests" / "faults" / "keeper_inout.sed"
RC_RULES  = "platforms/sky130hd/rcx_patterns.rules"

# Every pin of every net that a keeper holds, one line each: pin, direction, net, rise slew, fall slew.
SCRIPT = """\
read_liberty {library}
read_db {block}
if {{{routed}}} {{
    define_process_corner -ext_model_index 0 typical
    extract_parasitics -ext_model_file {rules}
    write_spef {spef}
    read_spef {spef}
}}
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.1 [all_inputs]
foreach keeper [get_cells -filter "ref_name == {keeper}"] {{
    foreach kept [get_pins -of_objects $keeper] {{
        set net [get_nets -of_objects $kept]
        foreach pin [get_pins -of_objects $net] {{
            puts "slew [get_full_name $pin] [get_property $pin direction] [get_full_name $net]\\
 [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
        }}
    }}
}}
"""


class SlewError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reading and judging
# ------------------------------------------------------------------------------

def read_slews(text):
    """{net: {pin: (direction, rise, fall)}} from the script's slew lines."""
    nets = {}
    for line in text.splitlines():
        if not line.startswith("slew "):
            continue
        words = line.split()
        if len(words) != 6:
            raise SlewError(f"cannot read '{line}'")
        _, pin, direction, net, rise, fall = words
        try:
            nets.setdefault(net, {})[pin] = (direction, float(rise), float(fall))
        except ValueError:
            raise SlewError(f"cannot read '{line}'") from None
    if not nets:
        raise SlewError("OpenSTA printed no slew of a kept net")
    return nets


def faults(nets):
    """Each load on a kept net whose slew is not at least that of the one cell that drives the net."""
    found = []
    for net, pins in sorted(nets.items()):
        drivers = [pin for pin, (direction, _, _) in pins.items() if direction == "output"]
        if len(drivers) != 1:
            found.append(f"{net}: {len(drivers)} output pins drive it, not one")
            continue
        _, driver_rise, driver_fall = pins[drivers[0]]
        if not (driver_rise > 0 and driver_fall > 0):
            found.append(f"{net}: its driver {drivers[0]} has slews {driver_rise:g} and {driver_fall:g} ns")
            continue
        for pin, (direction, rise, fall) in sorted(pins.items()):
            if pin == drivers[0]:
                continue
            if rise < driver_rise or fall < driver_fall:
                found.append(f"{net}: {pin} ({direction}) sees {rise:g} and {fall:g} ns where {drivers[0]} "
                             f"drives {driver_rise:g} and {driver_fall:g} ns")
    return found


def kept_slews(library, folder, routed):
    """Run OpenSTA in OpenROAD on the routed block with the given Liberty."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    if not BLOCK.is_file():
        pytest.fail(f"{BLOCK} is missing; make block builds it")
    rules = ""
    if routed:
        if not os.environ.get("FLOW_HOME"):
            pytest.fail("FLOW_HOME is not set, so the sky130hd extraction rules cannot be found")
        rules = Path(os.environ["FLOW_HOME"], RC_RULES)
        if not rules.is_file():
            pytest.fail(f"{rules} is missing")
    script = folder / "kept_slews.tcl"
    script.write_text(SCRIPT.format(library=library, block=BLOCK, routed=int(routed), rules=rules,
                                    spef=folder / "block.spef", keeper=KEEPER))
    run = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    if run.returncode:
        pytest.fail(f"openroad exited {run.returncode}: {(run.stdout + run.stderr)[-2000:]}")
    return read_slews(run.stdout)


# ------------------------------------------------------------------------------
# The committed Liberty
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("routed", [False, True], ids=["no parasitics", "routed parasitics"])
@pytest.mark.parametrize("corner", sorted(LIBRARIES))
def test_every_load_on_a_kept_net_sees_its_drivers_slew(tmp_path, corner, routed):
    nets = kept_slews(LIBRARIES[corner], tmp_path, routed)

    assert len(nets) >= 6
    assert faults(nets) == []


def test_keeper_pins_written_inout_hide_the_drivers_slew(tmp_path):
    if shutil.which("sed") is None:
        pytest.fail("sed is not on PATH")
    planted = tmp_path / "inout.lib"
    with open(planted, "w") as out:
        subprocess.run(["sed", "-f", str(INOUT_BUG), str(LIBRARIES["tt"])], stdout=out, check=True)
    assert planted.read_text().count("direction : inout;") == 2

    found = faults(kept_slews(planted, tmp_path, routed=False))

    assert any("sees 0 and 0 ns" in fault for fault in found)


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def test_load_with_the_drivers_slew_passes():
    assert faults({"n": {"d/X": ("output", 0.2, 0.1), "l/A": ("input", 0.2, 0.1), "k/A": ("input", 0.2, 0.1)}}) == []


@pytest.mark.parametrize("pins", [
    {"d/X": ("output", 0.2, 0.1), "l/A": ("input", 0.0, 0.0)},
    {"l/A": ("input", 0.0, 0.0), "d/X": ("output", 0.2, 0.1)},
])
def test_load_at_zero_slew_fails_in_either_order(pins):
    assert faults({"n": pins}) == ["n: l/A (input) sees 0 and 0 ns where d/X drives 0.2 and 0.1 ns"]


@pytest.mark.parametrize("rise, fall", [(0.1999, 0.1), (0.2, 0.0999)])
def test_load_just_below_the_drivers_slew_fails(rise, fall):
    assert len(faults({"n": {"d/X": ("output", 0.2, 0.1), "l/A": ("input", rise, fall)}})) == 1


def test_net_with_two_output_drivers_fails():
    found = faults({"n": {"d/X": ("output", 0.2, 0.1), "e/X": ("output", 0.2, 0.1)}})

    assert found == ["n: 2 output pins drive it, not one"]


def test_net_whose_only_driver_is_bidirectional_fails():
    assert faults({"n": {"k/A": ("bidirect", 0.2, 0.1), "l/A": ("input", 0.2, 0.1)}}) == \
        ["n: 0 output pins drive it, not one"]


def test_driver_without_a_slew_fails():
    assert len(faults({"n": {"d/X": ("output", 0.0, 0.1), "l/A": ("input", 0.0, 0.1)}})) == 1


def test_read_slews_groups_pins_by_net():
    text = "[INFO] read\nslew d/X output n 0.2 0.1\nslew l/A input n 0.2 0.1\n"

    assert read_slews(text) == {"n": {"d/X": ("output", 0.2, 0.1), "l/A": ("input", 0.2, 0.1)}}


@pytest.mark.parametrize("text", ["slew d/X output n 0.2\n", "slew d/X output n 0.2 fast\n"])
def test_garbled_slew_line_fails(text):
    with pytest.raises(SlewError, match="cannot read"):
        read_slews(text)


def test_output_without_slew_lines_fails():
    with pytest.raises(SlewError, match="no slew"):
        read_slews("[INFO] read\n")
