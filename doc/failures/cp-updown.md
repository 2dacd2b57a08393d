# Up packets larger than down packets

With the diode stacks and the leg that feeds the PMOS diode all at 16 fins, the up packet was 5% larger than the down packet at vfine 0.35 V at tt, and 10.5% larger at 0.20 V, where the up stack has the most headroom and the down stack the least. The difference comes from the drain voltages of the mirror legs and from the unequal charge that the PMOS and NMOS stacks leave behind after a packet. The leg that feeds the PMOS diode is now 15 fins. That lowers the ramp current and the up current together, so the up packet stays the same while the one-shot grows by one sixteenth and the down packet with it. The worst mismatch at tt fell to 5.6%, and to 6.4% with the final 40 nm switches.
