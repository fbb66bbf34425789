# corners, sample counts and limits for the plots run in tests/cases/plots_run

[[corner]]
name = "tt"

[[corner]]
name = "slow_cold"

[[corner]]
name = "fast_hot"

[[spec]]
name = "f0_suppression"
min = 35
samples = 2

[[spec]]
name = "p2f0"
min = -4

[[spec]]
name = "quadrature_error"
max = 10

[[spec]]
name = "trim_range"
min = 5
samples = 2
