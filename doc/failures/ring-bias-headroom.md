# Vgs/R reference without headroom

The first reference had an rvt sense device and an rvt follower stacked under the PMOS diode. At 0.7 V the follower gate reached the supply and the node across Rref stopped at 0.28 V, well below the sense device's Vgs, so the loop was out of regulation and the current followed the supply. The sense device is now lvt, the follower slvt and the mirror lvt, which leaves about 0.1 V for the follower's drain at every corner.
