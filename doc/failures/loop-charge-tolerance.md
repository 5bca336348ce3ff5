# The ff settling run stalled, and the rerun message failed sign-off

At ff the fitted settling run stopped at 6.74 ns with "Timestep too small" and no cause named. The stall came at each divider edge, whatever the logic's delay, the bridge's threshold or the integration method. Every step before it was exactly the largest step, 5 ps, even where the divider buffer's output moved 0.38 V in one step and a detector node overshot the supply by 75 mV. The error control never shortened the step, because ngspice's default charge tolerance of 10 fC is about a hundred times the charge on a femtofarad node.

The bench reran the stalled run at 3 ps, which met the row, but it printed ngspice's stall message in its own output on the way. Sign-off reads that line as a failure of the whole bench, so `lock_corners` and `lock_cycles_corners` gave no value at ff and a clean-clone CI run failed.

You now run the fitted settling run with a small charge tolerance, so that the step shortens at each edge: 0.1 fC at a largest step of 20 ps, which stalls at ff, then 0.01 fC at 20 ps, then 10 ps, then 5 ps at 0.001 fC (`doc/loop_cost.md` compares them with a 10 ps run). Where a run stalls, the bench keeps that run's log under another name, says where it stalled in its own words, and tries the next.
