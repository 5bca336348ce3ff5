"""MASH RTL under cocotb"""

from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent


def test_mash_rtl(tmp_path):
    print("test_mash_rtl: building rtl/mash111.sv in Icarus", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "mash111.sv"], hdl_toplevel="mash111", build_dir=tmp_path, timescale=("1ps", "1ps"))
    results = runner.test(hdl_toplevel="mash111", test_module="mash_bench", test_dir=tmp_path, seed=1,
                          build_dir=tmp_path, extra_env={"PYTHONPATH": str(ROOT)})
    print(f"test_mash_rtl: results in {results}", flush=True)
