# The model's compression sweep failed its first time step at ss_cold

**Seen.** The sweep deck holds one copy of the model for each level and range (94 in
all) in one transient. At ss_cold it stopped at 0.12 ps with "timestep too small" at
the supply source's branch. Each copy alone ran.

**Cause.** All 94 copies drew their tank currents from one supply source, and the first
step did not converge on that branch.

**Fix.** Each copy has its own supply source. The sweep then runs at every corner in
14 to 19 s.
