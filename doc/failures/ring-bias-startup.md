# Bias start-up that held itself on

The first start-up circuit of the bias sensed the node across Rref and pulled the mirror gate low while that node was low. In a transient from power-up the kick pulled the mirror gate down to 0.19 V, the follower lost its headroom, the node across Rref stayed at 0.19 V and the detector kept the kick on. The bias settled in this state with vbn at 0.54 V instead of 0.44 V, and the ring ran about twice as fast as the DC solution. The detector now senses vbn, which rises as soon as the mirror conducts, and the kick device is a weak 160 nm device.
