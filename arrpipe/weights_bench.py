"""weights bench: stage gains and fragment weights of stages 1 to 3 from their stage runs."""

from . import bench, levels, stages


def main():
    corner = bench.Corner()
    stage_jobs = stages.jobs(corner, corner.folder)
    cpu = bench.run_all([(work, text, "stage") for work, text, _ in stage_jobs])
    weights, gains, _ = stages.weights_from_runs(corner, stage_jobs)
    for stage in range(levels.CALIBRATED):
        print(f"gain_{stage + 1} = {gains[stage]:.5f}")
        for fragment in range(levels.FRAGMENTS):
            for side, name in ((0, "minus"), (1, "plus")):
                print(f"weight_{stage + 1}_{fragment}_{name} = {weights.fragment[stage, fragment, side]:.6f}")
    print(f"stage_cpu_s = {sum(cpu):.0f}")


if __name__ == "__main__":
    main()
