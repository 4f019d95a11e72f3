import subprocess


def compile_bench(folder, bench, sources):
    program = folder / "tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench),
                             *(str(source) for source in sources)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return program


def run_bench(program, *plusargs, timeout=60):
    result = subprocess.run(["vvp", "-n", str(program), *plusargs],
                            capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()
