# Drift figure that read the tail of the last packet

The first bench measured the drift with the pump disabled in the cycles right after the last packet and read 9.7 uV per reference cycle at vfine 0.50 V, while the leakage into vfine at the operating point was about 30 pA, worth 0.1 uV per cycle. The inner nodes of the source-switched stacks keep draining into vfine for several cycles after a packet, with a charge that falls roughly as the inverse of the time since the packet. The bench now measures the drift in disabled cycles that start from the operating point, before any packet, and prints the tail of the last packet as a separate line.
