import re
import subprocess

from conftest import ROOT

MODEL = ROOT / "cells" / "cml_dff" / "cml_dff.v"

# D moves while the clock stays low, then two rising edges store 1 and 0. Each line prints the
# time, Q and Q_N, 100 ps after the last change.
BENCH = """`timescale 1ps/10fs
module bench;
  reg D, D_N, CLK, CLK_N;
  wire Q, Q_N;
  cml_dff dut (.D(D), .D_N(D_N), .CLK(CLK), .CLK_N(CLK_N), .Q(Q), .Q_N(Q_N));
  initial begin
    CLK = 0; CLK_N = 1; D = 0; D_N = 1;
    #100 $display("before %0d %b %b", $time, Q, Q_N);
    D = 1; D_N = 0;
    #100 $display("before %0d %b %b", $time, Q, Q_N);
    CLK = 1; CLK_N = 0;
    #100 $display("after %0d %b %b", $time, Q, Q_N);
    CLK = 0; CLK_N = 1; D = 0; D_N = 1;
    #100 $display("after %0d %b %b", $time, Q, Q_N);
    CLK = 1; CLK_N = 0;
    #100 $display("after %0d %b %b", $time, Q, Q_N);
    $finish;
  end
endmodule
"""
LINE = re.compile(r"^(before|after) (\d+) ([01xz]) ([01xz])$")


def simulate(tmp_path, model=MODEL):
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(compiled), str(bench), str(model)], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    found = [LINE.match(line) for line in run.stdout.splitlines() if line.startswith(("before", "after"))]
    assert found and all(found), run.stdout
    return [(match.group(1), int(match.group(2)), match.group(3), match.group(4)) for match in found]


def test_the_shipped_model_knows_no_state_before_the_first_rising_clock(tmp_path):
    # The cell has no reset and powers up with Q at random, so Q and Q_N are unknown until
    # the clock first rises, and then follow D.
    printed = simulate(tmp_path)
    assert [(when, time) for when, time, _, _ in printed] == [
        ("before", 100), ("before", 200), ("after", 300), ("after", 400), ("after", 500)]
    for when, time, q, q_n in printed:
        if when == "before":
            assert (q, q_n) == ("x", "x"), f"Q and Q_N are {q} and {q_n} at {time} ps, before the first rising CLK"
    assert [(q, q_n) for when, _, q, q_n in printed if when == "after"] == [("1", "0"), ("1", "0"), ("0", "1")]


def test_a_model_with_a_power_up_state_fails_the_check(tmp_path):
    model = tmp_path / "cml_dff.v"
    text = MODEL.read_text()
    assert "initial stored = 1'b" in text
    model.write_text(re.sub(r"initial stored = 1'b.;", "initial stored = 1'b0;", text))
    printed = simulate(tmp_path, model)
    assert printed[0][2:] == ("0", "1")
