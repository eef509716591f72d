from power import large_and_small
from rfdata import run_figures


def figures(folder):
    return large_and_small(folder, "att_power", "rx")


if __name__ == "__main__":
    run_figures(figures)
