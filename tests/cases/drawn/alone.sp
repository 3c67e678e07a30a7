* follower alone
vdd vdd 0 0.9
xfollow vdd 0 in out follower w=2
