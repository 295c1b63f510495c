"""Build and run the logic's cocotb bench on Icarus (cocotb_tools.runner), for run_logic.py and train.py."""
import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))


class SimError(RuntimeError):
    """The simulation could not be built or run."""


def build(build_dir, ndq=8):
    """Compile rtl/ and the wrapper verif/tb_logic.sv with iverilog -g2012 (raises SimError)."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        raise SimError(f"cocotb is not installed in this Python ({sys.executable}): pip install cocotb") from e
    if not RTL:
        raise SimError("no rtl/*.sv")
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL + [os.path.join(ROOT, "verif", "tb_logic.sv")], hdl_toplevel="tb_logic",
                     build_dir=build_dir, parameters={"NDQ": ndq}, build_args=["-g2012"], always=True,
                     log_file=os.path.join(build_dir, "build.log"))
    except Exception as e:
        raise SimError(f"the Icarus build failed ({e}); see {build_dir}/build.log") from e
    return runner


def run(runner, build_dir, testcases, out_dir, ndq=8, extra_env=None):
    """Run the named cocotb tests of verif/test_logic.py; returns the results.xml path (raises SimError)."""
    env = {"PYTHONPATH": ROOT + os.pathsep + os.environ.get("PYTHONPATH", ""), "IPAM_OUT": out_dir,
           "IPAM_NDQ": str(ndq)}
    env.update(extra_env or {})
    os.makedirs(out_dir, exist_ok=True)
    try:
        return runner.test(test_module="verif.test_logic", hdl_toplevel="tb_logic", testcase=list(testcases),
                           build_dir=build_dir, test_dir=build_dir, extra_env=env,
                           results_xml=os.path.join(out_dir, "results.xml"),
                           log_file=os.path.join(out_dir, "sim.log"))
    except Exception as e:
        raise SimError(f"the cocotb run failed ({e}); see {out_dir}/sim.log") from e
