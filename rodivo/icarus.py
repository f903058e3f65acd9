import argparse
import subprocess
import sys
from pathlib import Path

from rodivo.netlist import NetlistError, parse

# the registers of each sequential model in verilog/
STATE = {
    "rodivo_tspc_dff_1": ["state"],
    "rodivo_tspc_dff_2": ["state"],
    "rodivo_tspc_div23_1": ["q", "qd"],
    "rodivo_tspc_div23_4": ["q", "qd"],
    "rodivo_tspc_div34_4": ["q", "qd"],
}
SEEDS = range(1, 17)
CODES = range(8)
RISES = 3
# input periods a run may last before it counts as one without enough fout edges
LIMIT = 400
TIMEOUT = 60


class CountError(Exception):
    pass


def expected(code):
    """M = 7 P + S with P = 8 and S = code + 3, which reaches zero within the P cycles up to code 101."""
    if not 0 <= code <= 7:
        raise CountError(f"no code {code}")
    load = code + 3
    return 56 + load if load <= 8 else 64


def frequency(code):
    """The channel frequency of a code, and the top of the band for the two codes outside the plan."""
    return (2.95 + 0.05 * min(code, 5)) * 1e9


def registers(netlist_text, source="netlist"):
    """Hierarchical names of every register to start, in netlist order, and the nets that clock them."""
    try:
        _module, _ports, instances = parse(netlist_text, source)
    except NetlistError as error:
        raise CountError(str(error)) from None
    names, clocks = [], []
    for cell, name, pins in instances:
        for register in STATE.get(cell, []):
            names.append(f"dut.{name}.{register}")
        if cell in STATE:
            clock = pins.get("CLK")
            if not clock:
                raise CountError(f"{source}: {name} has no clock net")
            if clock not in clocks:
                clocks.append(clock)
    if not names:
        raise CountError(f"{source} holds no flip-flop or divider to start")
    return names, clocks


def testbench(names, clocks):
    count = len(names)
    opposite = "\n".join(f"    force {name} = ~start[{index}];" for index, name in enumerate(names))
    forces = "\n".join(f"    force {name} = start[{index}];" for index, name in enumerate(names))
    releases = "\n".join(f"    release {name};" for name in names)
    lows = "\n".join(f"    force dut.{clock} = 1'b0;" for clock in clocks)
    highs = "\n".join(f"    force dut.{clock} = 1'b1;" for clock in clocks)
    frees = "\n".join(f"    release dut.{clock};" for clock in clocks)
    return f"""`timescale 1ns / 1ps

module count_bench;
  reg clk_in = 1'b0;
  reg mc = 1'b1;
  reg [2:0] code;
  reg [{count - 1}:0] start;
  real half;
  integer seed;
  integer ones;
  integer index;
  integer cycles = 0;
  integer rises = 0;
  wire fout;
  wire core_out;
  wire div_out;
  wire div_sel;

  rodivo_core dut (.clk_in(clk_in), .code(code), .mc(mc), .fout(fout), .core_out(core_out), .div_out(div_out),
                   .div_sel(div_sel));

  // a model's outputs follow its register through a path delay only when a clock edge changes it,
  // so every register is held at the opposite of its start, then moved to its start at a rising
  // edge of every clock net, and let go before clk_in first rises
  initial begin
    if (!$value$plusargs("code=%d", code) || !$value$plusargs("half=%f", half) || !$value$plusargs("seed=%d", seed)) begin
      $display("error: +code, +half and +seed are needed");
      $finish;
    end
    ones = $test$plusargs("ones");
    for (index = 0; index < {count}; index = index + 1)
      start[index] = ones ? 1'b1 : $random(seed);
{opposite}
{lows}
    #0.01;
{forces}
{highs}
    #0.01;
{frees}
    #0.3;
{releases}
  end

  always begin
    #(half) clk_in = ~clk_in;
  end

  always @(posedge clk_in) begin
    cycles = cycles + 1;
    if (cycles > {LIMIT}) begin
      $display("limit %0d", cycles);
      $finish;
    end
  end

  // fout settling to its start before clk_in first rises is no edge of the running prescaler
  always @(posedge fout) begin
    if (cycles > 0) begin
      rises = rises + 1;
      $display("fout %0d", cycles);
      if (rises == {RISES})
        $finish;
    end
  end
endmodule
"""


def count(log):
    """clk_in rising edges between the second and third rising fout edges of one run's output."""
    rises = []
    for number, line in enumerate(log.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "fout" and len(words) == 2 and words[1].isdigit():
            rises.append(int(words[1]))
        elif words[0] == "limit" and len(words) == 2 and words[1].isdigit():
            raise CountError(f"{len(rises)} rising fout edges in {words[1]} clk_in cycles, {RISES} are needed")
        else:
            raise CountError(f"line {number} of the simulation log is not understood: {line.strip()[:60]}")
    if len(rises) < RISES:
        raise CountError(f"{len(rises)} rising fout edges, {RISES} are needed")
    if any(later <= earlier for earlier, later in zip(rises, rises[1:])):
        raise CountError("fout rises twice within one clk_in cycle")
    return rises[2] - rises[1]


def compile_bench(netlist, models, work):
    if not netlist.is_file():
        raise CountError(f"{netlist} is missing")
    work.mkdir(parents=True, exist_ok=True)
    bench = work / "count_bench.v"
    bench.write_text(testbench(*registers(netlist.read_text(), str(netlist))))
    files = sorted(Path(models).glob("rodivo_*.v"))
    if not files:
        raise CountError(f"no Verilog models in {models}")
    done = subprocess.run(["iverilog", "-gspecify", "-o", str(work / "count.vvp"), str(bench), str(netlist),
                           *map(str, files)], capture_output=True, text=True, timeout=TIMEOUT)
    if done.returncode:
        raise CountError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    return work / "count.vvp"


def run(program, code, seed, ones):
    half = 0.5e9 / frequency(code)
    arguments = ["vvp", "-n", str(program), f"+code={code}", f"+half={half:.6f}", f"+seed={seed}"] + ["+ones"] * ones
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=TIMEOUT)
    if done.returncode:
        raise CountError(f"vvp failed for code {code:03b}: {done.stderr.strip()[:400]}")
    # vvp's own line at $finish is not the bench's
    log = "\n".join(line for line in done.stdout.splitlines() if "$finish called" not in line)
    return count(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description="count the prescaler's ratio in Icarus from forced power-up states")
    parser.add_argument("netlist")
    parser.add_argument("--models", default="verilog")
    parser.add_argument("--work", default="build/icarus")
    args = parser.parse_args(argv)
    failed = 0
    try:
        program = compile_bench(Path(args.netlist), args.models, Path(args.work))
        for code in CODES:
            counts = [run(program, code, seed, False) for seed in SEEDS] + [run(program, code, 0, True)]
            wrong = [m for m in counts if m != expected(code)]
            failed += bool(wrong)
            found = ", ".join(str(m) for m in sorted(set(counts)))
            print(f"icarus code {code:03b}: m = {found} from {len(counts)} states, expected {expected(code)}"
                  + (f", {len(wrong)} wrong" if wrong else ""))
    except (CountError, subprocess.TimeoutExpired) as error:
        print(f"icarus: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
