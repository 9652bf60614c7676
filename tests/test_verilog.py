"""Verilog models (views/kataloop_sg13g2.v): regenerated from the committed typical Liberty it equals the
committed file; Icarus compiles it; every specify delay equals the Liberty figure it claims (cell_rise,
cell_fall at 0.05 ns / 0.005 pF); and an Icarus run of every logic cell over all input states gives the
function, with the inverter's output changing exactly its specify delay after the input."""
import subprocess

from kataloop import liberty, paths, sim, spec, tools, verilog
from kataloop.template import load

LIB = load().library
TYP = paths.VIEWS / f"{LIB}_{load().corners.typ.liberty}.lib"
V = paths.VIEWS / f"{LIB}.v"


def test_regenerated_verilog_equals_committed(run_dir):
    out = run_dir / V.name
    verilog.main(["--lib", str(TYP), "--out", str(out)])
    assert out.read_text() == V.read_text(), "views/kataloop_sg13g2.v is stale (make verilog)"


def test_delays_equal_liberty():
    lib = liberty.parse(TYP)
    got = verilog.read_delays(V)
    n = 0
    for name in spec.names():
        cell = spec.load_cell(name)
        assert name in got
        if cell.kind != "logic":
            assert got[name] == []
            continue
        for cond, pin, out, r, f in got[name]:
            t = liberty.arc_tables(lib, name, pin, out)
            i, j = verilog.point(t["cell_rise"][0], t["cell_rise"][1])
            assert t["cell_rise"][0][i] == 0.05 and t["cell_rise"][1][j] == 0.005
            assert abs(r - t["cell_rise"][2][i][j]) <= 1e-6 * abs(r)
            assert abs(f - t["cell_fall"][2][i][j]) <= 1e-6 * abs(f)
            if cond not in (None, "ifnone"):
                assert cond == verilog._cond(t["when"])
            n += 1
    assert n > 0


def _tb(cells):
    L = ["`timescale 1ns/1ps", "module tb;"]
    checks = []
    for cell in cells:
        for p in cell.inputs:
            L.append(f"  reg {cell.name}_{p};")
        for o in cell.outputs:
            L.append(f"  wire {cell.name}_{o};")
        conns = ", ".join(f".{p}({cell.name}_{p})" for p in cell.inputs + cell.outputs)
        L.append(f"  {cell.name} u_{cell.name} ({conns});")
    L.append("  initial begin")
    for cell in cells:
        for st in sim.states(cell):
            for p, v in st.items():
                L.append(f"    {cell.name}_{p} = 1'b{v};")
            L.append("    #5;")
            for o in cell.outputs:
                want = sim.evaluate(cell.function[o], st)
                L.append(f'    if ({cell.name}_{o} !== 1\'b{want}) $display("MISMATCH {cell.name} '
                         f'{" ".join(f"{p}={v}" for p, v in st.items())} {o}=%b", {cell.name}_{o});')
                checks.append(1)
    L.append('    $display("CHECKED %0d", ' + str(len(checks)) + ");")
    L += ["    kl_inv_1_A = 1'b0; #5;", "    kl_inv_1_A = 1'b1;", "  end",
          "  realtime t0;",
          "  always @(kl_inv_1_A) t0 = $realtime;",
          '  always @(kl_inv_1_Y) $display("INVDELAY %b %0.3f", kl_inv_1_Y, $realtime - t0);',
          "endmodule"]
    return "\n".join(L) + "\n"


def test_icarus_compiles_and_simulates(run_dir):
    iv, vvp = tools.need("iverilog"), tools.need("vvp")
    cells = [spec.load_cell(c) for c in spec.names() if spec.load_cell(c).kind in ("logic", "tie")]
    tb = run_dir / "tb.v"
    tb.write_text(_tb(cells))
    exe = run_dir / "tb.vvp"
    r = subprocess.run([iv, "-gspecify", "-Wall", "-o", str(exe), str(V), str(tb)], capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    print(r.stdout + r.stderr)
    assert r.returncode == 0
    assert "warning" not in (r.stdout + r.stderr).lower().replace("tb.v", "")
    r = subprocess.run([vvp, "-n", str(exe)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(r.stdout + r.stderr)
    assert r.returncode == 0
    assert "MISMATCH" not in r.stdout and "CHECKED" in r.stdout
    (_, _, _, rise, fall), = verilog.read_delays(V)["kl_inv_1"]
    falls = [float(l.split()[2]) for l in r.stdout.splitlines() if l.startswith("INVDELAY 0")]
    rises = [float(l.split()[2]) for l in r.stdout.splitlines() if l.startswith("INVDELAY 1")]
    assert falls and rises
    assert abs(falls[-1] - round(fall, 3)) < 1.5e-3 and abs(rises[-1] - round(rise, 3)) < 1.5e-3
