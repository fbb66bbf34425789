# Top bench runs added by the vce_max row

The first run of `make phase-budget` called `signoff sim ... top` at 15 corners and two input frequencies, and it took 90 runs instead of 30. The vce_max row reads top.vce_max_v with `at = {vdd = 3.465, temp = [-40, 125]}`, so signoff sim adds both of those runs for every corner and frequency of the top bench, whatever the corner's own supply and temperature. At about 90 s of CPU a run that tripled the cost. The run was stopped before it finished.

The fix is a second bench on the same deck and post-processing under a name that feeds no row (`quadrature` in benches/phase_budget.toml). Its runs are exactly those asked for. Any other sweep of the top bench outside CI should do the same.
