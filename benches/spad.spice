* SPAD bench model

.subckt spad K A PH

* JUNCTION
cjunction K A 100f

* AVALANCHE BRANCH
* The bias above breakdown is smoothed at 25 V, so the branch current is never negative.
bexcess excess 0 v = 0.5 * (v(K,A) - 25 + sqrt((v(K,A) - 25) * (v(K,A) - 25) + 1e-6))
bavalanche K branch i = max(v(state), 0) * v(excess) / 1k
vbranch branch A 0

* LATCH STATE
* A photon sets the state only at 25.1 V or more. The state holds while the branch carries
* more than 100 uA, and clearing wins otherwise. Time constant 4 ps.
bset set 0 v = 0.5 * (1 + tanh((v(PH) - 0.5) / 20m)) * 0.5 * (1 + tanh((v(K,A) - 25.105) / 1m))
bhold hold 0 v = 0.5 * (1 + tanh((v(state) - 0.5) / 50m)) * 0.5 * (1 + tanh((v(excess) - 0.1005) / 0.25m))
bstate target 0 v = v(set) + v(hold) - v(set) * v(hold)
rstate target state 1k
cstate state 0 4f

.ends spad
