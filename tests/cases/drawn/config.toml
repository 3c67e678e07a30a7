[[cell]]
name = "amp"
layout = "build/amp.gds"

[[cell]]
name = "follower"

[[bench]]
name = "loop"
deck = "tests/cases/drawn/loop.sp"

[[bench]]
name = "alone"
deck = "tests/cases/drawn/alone.sp"

[[bench]]
name = "replica"
command = "python3 -m analysis.fbb"
cell = "amp"
