import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PIXEL = ROOT / "model" / "pixel.sv"


class IcarusError(Exception):
    pass


def compile_bench(sources, output, defines=None):
    """Compile the pixel model with a testbench; defines are macro values, strings quoted."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise IcarusError("iverilog and vvp are needed and were not found")
    command = ["iverilog", "-g2012", "-o", str(output), f"-I{PIXEL.parent}"]
    for name, value in (defines or {}).items():
        command.append(f"-D{name}={value}")
    command += [str(PIXEL)] + [str(source) for source in sources]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0 or not Path(output).exists():
        raise IcarusError(f"iverilog failed ({run.returncode}):\n{run.stdout}{run.stderr}")


def run_bench(compiled, plusargs=None, expect_failure=False):
    """Run a compiled bench; returns its output. A $fatal or $stop exits non-zero."""
    command = ["vvp", "-n", str(compiled)]
    command += [f"+{name}={value}" for name, value in (plusargs or {}).items()]
    run = subprocess.run(command, capture_output=True, text=True)
    output = run.stdout + run.stderr
    failed = run.returncode != 0 or "FATAL" in output or "ERROR" in output
    if failed != expect_failure:
        raise IcarusError(f"vvp {'passed' if not failed else 'failed'} "
                          f"({run.returncode}):\n{output}")
    return output


def quoted(text):
    """A string macro value for iverilog -D."""
    if '"' in str(text) or "\\" in str(text):
        raise IcarusError(f"cannot pass {text} as a string macro")
    return f'"{text}"'
