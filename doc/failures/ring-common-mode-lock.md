# Common-mode lock of the two stages

With the latch pull-ups at 3/4 of the inverter pull-ups, the ring started from every power-up in the sweep, but a run started from a forced common-mode state (stage 1 outputs high, stage 2 outputs low, bias on) at ff and code 31 never recovered. Stage 1 settled at a high common mode with a swing of 0.37 to 0.74 V, so I and IB stayed high while stage 2 kept toggling at 3.3 GHz. Each stage inverts its common mode, so the two stages form a latch for it, and the starved latch pull-downs cannot pull a stage out of it against the unstarved inverter pull-ups. The latch pull-ups are now stronger than the inverter pull-ups (16 against 12 fins), which gives each stage negative common-mode feedback. The forced state now recovers into normal oscillation at tt, ss and ff at codes 0 and 31. The band moved down by about 12%, which was recovered with smaller load capacitors, a shorter base segment and a larger reference current.
