import subprocess

from rfdata import PostError


def execute(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise PostError(f"cannot run {command[0]}: {error.strerror}") from None


def compile_bench(folder, name, sources, root, defines=()):
    # iverilog from the project's root, its log beside the binary in the run folder
    binary = folder / f"{name}.vvp"
    build = execute(["iverilog", "-g2012", *defines, "-o", str(binary), *map(str, sources)], root)
    (folder / f"{name}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise PostError(f"iverilog failed on {name}, see {folder / (name + '.build.log')}")
    return binary


def run_bench(folder, name, binary, plusargs=()):
    # the simulation's standard output; a non-zero exit or a $fatal fails it
    run = execute(["vvp", "-n", str(binary), *plusargs], folder)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise PostError(f"vvp failed on {name} (exit {run.returncode}), see {log}")
    return run.stdout
