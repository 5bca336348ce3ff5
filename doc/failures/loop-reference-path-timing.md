# The ten-cycle run started 25 ps from lock, not 20 ps

The loop logic places the ten-cycle run's reference against a divided edge within the run, from the reference path that one early edge measures. In the first ten-cycle run at 5 ps the first time error was 24.7 ps. The path read 90.3 ps against 84.3 ps for the edges that followed, because an adc_bridge reports a crossing at the first time point after it, and a quiet detector was being stepped at the largest step.

You now send four early reference edges and keep the shortest path, so the bridge's lag is a fraction of a step. The divided edges keep their own lag of up to a step, which the bench reads in `ten_cycle_first_error_ps`.
