"""Logic power reading, netlist tracing and activity windows"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import logic_power as power  # noqa: E402
import logic_power_table as table  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

FRAME_VCD = """$timescale 1ps $end
$scope module power_tb $end
$scope module dut $end
$var wire 1 ! clock $end
$var wire 2 " code [1:0] $end
$scope module power_sim_cell_0 $end
$var wire 1 ! CLK $end
$var wire 1 # Q $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b00 "
0#
$end
#5000
1!
#5200
1#
#10000
0!
#15000
1!
#15200
0#
b01 "
#20000
0!
#25000
1!
#25200
1#
#30000
0!
"""


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


@pytest.fixture
def netlist():
    return power.Netlist(os.path.join(CASES, "logic_power_netlist.v"))


# Reports

def test_total_is_the_last_power_column_in_watts():
    assert power.parse_total_power(case("logic_power_report.txt")) == pytest.approx(4.001e-6)


def test_annotation_counts():
    assert power.parse_annotation(case("logic_power_report.txt")) == (12, 0)
    assert power.check_unannotated(case("logic_power_report.txt")) == 12


def test_instance_powers_are_read_with_their_escapes_removed():
    powers = power.parse_instance_power(case("logic_power_report.txt"))
    assert set(powers) == {"counter.half$_DFF_PN0_", "event_gate.kit_gate", "capture.slot[0]_inverter"}
    assert powers["event_gate.kit_gate"] == pytest.approx((1e-6, 4e-7, 5e-10, 1.4005e-6))
    assert sum(value[3] for value in powers.values()) == pytest.approx(power.parse_total_power(
        case("logic_power_report.txt")))


def test_unannotated_pins_fail_and_are_named():
    with pytest.raises(power.PowerError, match=r"3 pins have no activity .*counter.half"):
        power.check_unannotated(case("logic_power_unannotated.txt"))


def test_no_annotated_pin_fails():
    report = case("logic_power_report.txt").replace("vcd            12", "vcd             0")
    with pytest.raises(power.PowerError, match="no pin"):
        power.check_unannotated(report)


def test_garbled_total_fails():
    with pytest.raises(power.PowerError, match="not understood"):
        power.parse_total_power(case("logic_power_garbled.txt"))


def test_garbled_instance_table_fails():
    with pytest.raises(power.PowerError, match="empty"):
        power.parse_instance_power(case("logic_power_garbled.txt"))


@pytest.mark.parametrize("report", ["", "Error: cannot open frame.vcd\n"])
def test_missing_report_fails(report):
    with pytest.raises(power.PowerError):
        power.parse_total_power(report)
    with pytest.raises(power.PowerError):
        power.parse_annotation(report)
    with pytest.raises(power.PowerError):
        power.parse_instance_power(report)


# Netlist

def test_netlist_reads_escaped_names_and_ports(netlist):
    assert len(netlist.instances) == 11
    assert netlist.instances["counter.half$_DFF_PN0_"][0] == "sg13g2_dfrbpq_1"
    assert netlist.instances["window_gate.kit_gate"][1]["GCLK"] == "capture.window_clock"
    assert netlist.inputs == {"clock", "reset_n", "stop"}
    assert netlist.outputs == {"code[0]", "code[1]"}
    assert ("output1", "X") in netlist.vector_pins
    assert netlist.kind("ANTENNA_1") == "physical"


def test_bus_bit_of_a_vector_wire_and_an_escaped_scalar_read_alike():
    assert power.net_name("\\capture.slot [0]") == power.net_name("\\capture.slot[0] ") == "capture.slot[0]"
    assert power.is_vector_bit("\\capture.slot [0]")
    assert not power.is_vector_bit("\\capture.slot[0] ")


def test_unknown_cell_fails():
    with pytest.raises(power.PowerError, match="not from the kit"):
        power.cell_kind("sky130_fd_sc_hd__buf_1")


def test_clocks_are_traced_to_their_sources(netlist):
    source, inverted, passed = power.trace_clock(netlist, "capture.window_clock_n")
    assert source == ("clock_gate", "window_gate.kit_gate")
    assert inverted and passed == ["_0101_"]
    source, inverted, passed = power.trace_clock(netlist, "counter.half_buffer.buffered")
    assert source == ("clock_buffer", "counter.half_buffer.kit_buffer") and not inverted
    source, _inverted, passed = power.trace_clock(netlist, "clknet_0_clock")
    assert source == ("port", "clock") and passed == ["clkbuf_0_clock"]


def test_clock_network_holds_gates_and_clock_buffers_only(netlist):
    assert power.clock_network(netlist) == {"clkbuf_0_clock", "window_gate.kit_gate", "_0101_",
                                            "counter.half_buffer.kit_buffer"}


# Timed replay

def test_sdf_for_icarus_renames_and_drops_what_icarus_cannot_take(netlist):
    renamed = {"window_gate.kit_gate": "power_sim_cell_0", "counter.half$_DFF_PN0_": "power_sim_cell_1"}
    text, dropped, longest = power.sdf_for_icarus(case("logic_power_opensta.sdf"), renamed,
                                                  netlist.vector_pins, {"window_gate.kit_gate"})
    assert "TIMINGCHECK" not in text and "SETUP" not in text and "VOLTAGE" not in text
    assert "(INSTANCE power_sim_cell_0)" in text and "(INSTANCE power_sim_cell_1)" in text
    assert "(INTERCONNECT clkbuf_0_clock/X power_sim_cell_0/CLK (0.001:0.001:0.001))" in text
    assert "(INTERCONNECT _0102_/Y output1/A" in text
    assert dropped == 2 and longest == pytest.approx(0.003)
    assert "(IOPATH CLK GCLK (0.000:0.000:0.000) (0.000:0.000:0.000))" in text
    assert "(IOPATH CLK Q (0.190:0.193:0.197)" in text


def test_sdf_cut_inside_a_timing_check_fails(netlist):
    cut = case("logic_power_opensta.sdf").split("(HOLD")[0]
    with pytest.raises(power.PowerError, match="timing check"):
        power.sdf_for_icarus(cut, {}, netlist.vector_pins)


def test_escaped_instances_get_plain_names_for_icarus(tmp_path):
    path, renamed = power.simulation_netlist(os.path.join(CASES, "logic_power_netlist.v"), str(tmp_path))
    assert set(renamed) == {"counter.half$_DFF_PN0_", "counter.half_buffer.kit_buffer", "window_gate.kit_gate"}
    copy = power.Netlist(path)
    assert set(renamed.values()) <= set(copy.instances)
    assert not set(renamed) & set(copy.instances)


# Activity

def write_vcd(tmp_path):
    path = tmp_path / "simulation.vcd"
    path.write_text(FRAME_VCD)
    return str(path)


def test_window_starts_with_the_values_and_ends_with_a_time_mark(tmp_path):
    target = str(tmp_path / "frame.vcd")
    power.window_vcd(write_vcd(tmp_path), target, 12.5, 15.0, {"power_sim_cell_0": "counter.half$_DFF_PN0_"})
    text = open(target).read()
    assert "$scope module counter.half$_DFF_PN0_ $end" in text
    body = text.split("$enddefinitions $end")[1].split()
    assert body[:6] == ["#12500", "$dumpvars", "0!", "b00", '"', "1#"]
    assert body[-1] == "#27500"
    assert "#30000" not in body and "#5200" not in body


def test_counts_follow_the_window(tmp_path):
    target = str(tmp_path / "frame.vcd")
    power.window_vcd(write_vcd(tmp_path), target, 12.5, 15.0, {"power_sim_cell_0": "counter.half$_DFF_PN0_"})
    counts = power.read_vcd_counts(target, {("counter.half$_DFF_PN0_", "CLK"), ("counter.half$_DFF_PN0_", "Q")})
    assert counts[("counter.half$_DFF_PN0_", "CLK")] == (2, 3)
    assert counts[("counter.half$_DFF_PN0_", "Q")] == (1, 2)


def test_missing_pin_in_the_vcd_fails(tmp_path):
    with pytest.raises(power.PowerError, match="lacks"):
        power.read_vcd_counts(write_vcd(tmp_path), {("_2036_", "Q")})


def test_window_past_the_end_of_the_simulation_fails(tmp_path):
    with pytest.raises(power.PowerError, match="ended before"):
        power.window_vcd(write_vcd(tmp_path), str(tmp_path / "frame.vcd"), 12.5, 2500.0, {})


def test_samples_pick_bits_of_vectors(tmp_path):
    signals = {"code0": (("power_tb", "dut"), "code", 0), "q": (("power_tb", "dut", "power_sim_cell_0"), "Q", None)}
    samples = table.sample_vcd(write_vcd(tmp_path), signals, [4.5, 14.5, 19.5, 29.5])
    assert samples == {"code0": "0011", "q": "0101"}


def test_rtl_names_split_into_scope_variable_and_bit():
    assert table.rtl_signal("capture.rise_mark[3]") == (("power_tb", "dut", "capture"), "rise_mark", 3)
    assert table.rtl_signal("valid") == (("power_tb", "dut"), "valid", None)


# Conversion

LOG = """VCD info: dumpfile simulation.vcd opened for output.
activity: ramp_edge_ns 555.000
activity: strobe_ns 2475.850 code 817 coarse 102 fine 4 hit 1 bubble 0
activity: end_ns 3075.870
"""


def test_frame_that_converts_passes():
    ramp, strobes, _end = power.parse_simulation(LOG)
    assert ramp == pytest.approx(555.0)
    assert power.check_conversion(strobes, ramp - 12.5, 1596.0, 459)["code"] == 817


def test_wrong_code_fails():
    _ramp, strobes, _end = power.parse_simulation(LOG.replace("code 817", "code 825"))
    with pytest.raises(power.PowerError, match="825"):
        power.check_conversion(strobes, 542.5, 1596.0, 459)


def test_frame_without_a_strobe_fails():
    _ramp, strobes, _end = power.parse_simulation(LOG.replace("strobe_ns 2475.850", "strobe_ns 3100.000"))
    with pytest.raises(power.PowerError, match="0 times"):
        power.check_conversion(strobes, 542.5, 1596.0, 459)


@pytest.mark.parametrize("line", ["SDF ERROR: simulation.sdf:34: Could not find intermodpath!",
                                  "VPI error: Could not insert intermodpath!"])
def test_sdf_trouble_in_the_simulation_fails(line):
    with pytest.raises(power.PowerError, match="reported"):
        power.parse_simulation(LOG + line + "\n")


def test_simulation_cut_short_fails():
    with pytest.raises(power.PowerError, match="end"):
        power.parse_simulation(LOG.replace("activity: end_ns 3075.870\n", ""))


# Netlist choice

def test_missing_routed_netlist_fails_when_asked_for(tmp_path, monkeypatch):
    monkeypatch.setenv("LOGIC_ROUTED_NETLIST", str(tmp_path / "none.v"))
    with pytest.raises(power.PowerError, match="no routed netlist"):
        power.measure("routed", 1596.0, 459, str(tmp_path))


def test_routed_netlist_without_parasitics_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "severn_ramp_logic.v"
    netlist.write_text("module severn_ramp_logic; endmodule\n")
    monkeypatch.setenv("LOGIC_ROUTED_NETLIST", str(netlist))
    monkeypatch.setenv("LOGIC_ROUTED_SPEF", str(tmp_path / "none.spef"))
    with pytest.raises(power.PowerError, match="SPEF"):
        power.measure("routed", 1596.0, 459, str(tmp_path))


def test_netlist_older_than_the_rtl_fails(tmp_path):
    netlist = tmp_path / "severn_ramp_logic.v"
    netlist.write_text("module severn_ramp_logic; endmodule\n")
    os.utime(netlist, (0, 0))
    with pytest.raises(power.PowerError, match="older than logic/"):
        power.check_fresh(str(netlist), "routed netlist", "run make flow")


CORRECTED = os.path.join(power.ROOT, "build", "liberty", "sg13g2_stdcell_typ_1p20V_25C_state_power.lib")
KIT = "/kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


class Measured:
    def __init__(self, power_uw, kit_power_uw, path):
        self.power_uw = power_uw
        self.kit_power_uw = kit_power_uw
        self.liberty = CORRECTED
        self.kit_liberty = KIT
        self.netlist = type("Netlist", (), {"path": path})


def test_figure_names_its_netlist_and_allowance(monkeypatch):
    monkeypatch.setenv("LOGIC_ROUTED_NETLIST", "build/flow/severn_ramp_logic.v")
    routed_path = os.path.join(power.ROOT, "build", "flow", "severn_ramp_logic.v")
    figure, kit_figure, source = power.power_figure(Measured(80.0, 100.0, power.SYNTHESISED_NETLIST),
                                                    Measured(60.0, 75.0, routed_path))
    assert (figure, kit_figure) == (60.0, 75.0)
    assert "routed netlist" in source and "no allowance" in source
    figure, kit_figure, source = power.power_figure(Measured(80.0, 100.0, power.SYNTHESISED_NETLIST), None)
    assert figure == pytest.approx(104.0) and kit_figure == pytest.approx(130.0)
    assert "synthesised netlist" in source and "30%" in source and "build/flow/severn_ramp_logic.v" in source


def test_source_names_both_liberties():
    routed_path = os.path.join(power.ROOT, "build", "flow", "severn_ramp_logic.v")
    _figure, _kit_figure, source = power.power_figure(None, Measured(60.0, 75.0, routed_path))
    assert "read with build/liberty/sg13g2_stdcell_typ_1p20V_25C_state_power.lib" in source
    assert "sg13g2_stdcell_typ_1p20V_25C.lib of the kit" in source


def test_corrected_liberty_is_made_when_missing(tmp_path, monkeypatch):
    kit = tmp_path / "kit.lib"
    kit.write_text(open(os.path.join(CASES, "liberty_both_kinds.lib")).read())
    monkeypatch.setattr(power, "kit_liberty", lambda: str(kit))
    monkeypatch.setattr(power.liberty_copy, "COPY_FOLDER", str(tmp_path / "copies"))
    path = power.corrected_liberty()
    assert path == str(tmp_path / "copies" / "kit_state_power.lib")
    assert "1 default internal_power groups left out" in open(path).readline()


def test_unreadable_kit_liberty_fails(tmp_path, monkeypatch):
    kit = tmp_path / "kit.lib"
    kit.write_text(open(os.path.join(CASES, "liberty_garbled.lib")).read())
    monkeypatch.setattr(power, "kit_liberty", lambda: str(kit))
    monkeypatch.setattr(power.liberty_copy, "COPY_FOLDER", str(tmp_path / "copies"))
    with pytest.raises(power.PowerError, match="no corrected Liberty.*never closed"):
        power.corrected_liberty()


# Register names

GATE_VCD = """$timescale 1ps $end
$scope module power_tb $end
$scope module dut $end
$scope module counter.half$_DFF_PN0_ $end
$var wire 1 ! Q $end
$upscope $end
$scope module _2036_ $end
$var wire 1 " Q $end
$upscope $end
$scope module _2037_ $end
$var wire 1 # Q $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
0"
0#
$end
#100300
1!
#200300
0!
#300300
1"
#3000000
"""

RTL_VCD = """$timescale 1ps $end
$scope module power_tb $end
$scope module dut $end
$var wire 2 ! code [1:0] $end
$scope module counter $end
$var reg 1 " half $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
b01 !
0"
$end
#100000
1"
#200000
0"
#300000
b00 !
#3000000
"""

RTL_NAMES = {"counter.half": "counter.half", "code[0]": "code[0]", "code[1]": "code[1]"}


def test_netlist_names_come_from_instances_and_output_nets(netlist):
    assert table.names_from_netlist(netlist, RTL_NAMES) == {
        "counter.half$_DFF_PN0_": "counter.half", "_2036_": "code[0]", "_2037_": "code[1]"}


def test_unnamed_registers_are_named_by_their_waveforms(tmp_path, netlist):
    (tmp_path / "gate.vcd").write_text(GATE_VCD)
    (tmp_path / "rtl.vcd").write_text(RTL_VCD)
    names, removed = table.match_registers(netlist, {"counter.half$_DFF_PN0_": "counter.half"}, RTL_NAMES,
                                           str(tmp_path / "gate.vcd"), str(tmp_path / "rtl.vcd"), 0.0)
    assert names == {"counter.half$_DFF_PN0_": ("counter.half", False), "_2036_": ("code[0]", True),
                     "_2037_": ("code[1]", False)}
    assert removed == []


def test_register_named_against_its_waveform_fails(tmp_path, netlist):
    (tmp_path / "gate.vcd").write_text(GATE_VCD)
    (tmp_path / "rtl.vcd").write_text(RTL_VCD)
    with pytest.raises(power.PowerError, match="waveform is not that of code.1."):
        table.match_registers(netlist, {"_2036_": "code[1]"}, RTL_NAMES,
                              str(tmp_path / "gate.vcd"), str(tmp_path / "rtl.vcd"), 0.0)


@pytest.mark.parametrize("stop_ns, code", [(-0.8, 0), (100.0, 0), (700.6, 101)])
def test_replay_converts_stops_before_and_after_the_ramp_edge(tmp_path, stop_ns, code):
    measured = power.measure("synthesised", stop_ns, 459, str(tmp_path))
    assert measured.result["code"] == code
