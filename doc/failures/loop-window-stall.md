# Loop: the ring stalls when the first window opens on an early reference (open)

In a loop run at tt the first window after the divider was released opened while the reference was already high. The mux then passed the high reference level to stage 1, the ring stopped with I high for 2.16 ns, and it restarted only on the falling reference edge. The loop then slipped one output period every fifth reference cycle with a miss on every cycle for 40 cycles, before it locked.

The window is sel = open AND ckp, with ckp a buffered phase of stage 2. While the window is open on a high reference, stage 1 holds its input high, so stage 2 and ckp hold too, and the edge of ckp that should close the window never comes. The architecture expects the window to clamp an early reference and pull the phase in by T/4 a cycle; with this select generator an early reference holds the ring for the rest of the reference's high phase instead.

The loop bench now starts with the divider aligned, as its definition asks: it measures the free-running phase of the ring and the delay of an injected edge at its corner, and places the reference so that the first injected edge lands about 17 ps from the ring's own edge. The select generator itself is not mended yet. A window that closes after at most T/2 whatever the ring does (a one-shot on sel, or a close taken from the divider's state) is needed before the logic's alignment and the model's lock-time runs can rely on pull-in from a miss.
