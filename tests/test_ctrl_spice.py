import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from ctrl_spice import NetlistError, write_subcircuit  # noqa: E402

LIBRARY = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

MODULE = """
module top(clk, rst_n, \\bus[1] , q);
  input clk;
  input rst_n;
  input \\bus[1] ;
  output q;
  wire _0_;
  wire \\state[0] ;
  sg13g2_inv_1 _1_ (
    .A(\\bus[1] ),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(\\state[0] ),
    .RESET_B(rst_n)
  );
  assign q = \\state[0] ;
endmodule
"""


def test_pins_follow_the_library_order_with_supplies_last():
    lines = write_subcircuit(MODULE, LIBRARY).splitlines()
    assert lines[0] == ".subckt top vdd vss clk rst_n bus_1 q"
    assert lines[1] == "x1 _0_ bus_1 vdd vss sg13g2_inv_1"
    # the assign joins the register output to the port
    assert lines[2] == "x2 q clk _0_ rst_n vdd vss sg13g2_dfrbpq_1"
    assert lines[-1] == ".ends top"


def test_an_unconnected_pin_fails():
    with pytest.raises(NetlistError):
        write_subcircuit(MODULE.replace("    .RESET_B(rst_n)\n", "").replace(".Q(\\state[0] ),", ".Q(\\state[0] )"),
                         LIBRARY)


def test_a_cell_missing_from_the_library_fails():
    with pytest.raises(NetlistError):
        write_subcircuit(MODULE.replace("sg13g2_inv_1 _1_", "sg13g2_inv_2 _1_"), LIBRARY)


def test_a_constant_fails():
    with pytest.raises(NetlistError):
        write_subcircuit(MODULE.replace(".A(\\bus[1] )", ".A(1'h0)"), LIBRARY)


@pytest.mark.parametrize("text", ["", "garbage ; endmodule"])
def test_garbled_input_fails(text):
    with pytest.raises(NetlistError):
        write_subcircuit(text, LIBRARY)


BUS_MODULE = """
module top(\\code[0] , \\code[1] , sel);
  input \\code[0] ;
  input \\code[1] ;
  output sel;
  sg13g2_inv_1 _1_ (
    .A(\\code[1] ),
    .Y(sel)
  );
  sg13g2_inv_1 _2_ (
    .A(\\code[0] ),
    .Y(_0_)
  );
endmodule
"""


def test_bus_bits_keep_the_header_order():
    lines = write_subcircuit(BUS_MODULE, LIBRARY).splitlines()
    assert lines[0] == ".subckt top vdd vss code_0 code_1 sel"
    assert lines[1] == "x1 sel code_1 vdd vss sg13g2_inv_1"
    reordered = BUS_MODULE.replace("top(\\code[0] , \\code[1] ,", "top(\\code[1] , \\code[0] ,")
    assert reordered != BUS_MODULE
    assert write_subcircuit(reordered, LIBRARY).splitlines()[0] == ".subckt top vdd vss code_1 code_0 sel"
