# Loop: the injected-edge error alternates after the gear change at tt (open)

In the CI sign-off run at tt the loop acquired from 26.6 ps to 0 ps in 26 reference cycles. From the first tracking cycle the injected-edge error alternated in sign from one cycle to the next and grew (-0.3, -0.5, -0.2, -0.8, -0.1, -1.1, +0.3, -1.7, +1.2, -2.6, +3.1 ps) while the detector kept deciding early and the fine voltage moved by only 0.1 mV a cycle. The ring then gained a period every second reference cycle (17 periods) and settled into that pattern for the rest of the run. The same run at ss locked and held 32 cycles, and an earlier local run at tt with the previous select generator and detector tracked smoothly.

Since the pump's decisions did not alternate, the growth comes from the injection itself: a correction of the phase by more than twice the error at each injection makes the error alternate and grow. The select delay at tt rose from 57 to 61 ps with the new select generator, which closes the window closer to the injected edge. The cause is not confirmed. The next step is a tt run of the whole core with the window closed earlier and one with the previous select generator, reading the mux output around the injected edge.

Two diagnostic runs of the same tt deck, outside CI and not part of any row, narrowed it down. With the select generator of commit 3e27abf in place of the present one, the loop held lock through the gear change to the end of the run (error between -3.3 and -2.1 ps, 16 periods every cycle). With the present select generator and boost held high throughout, the error still alternated and grew, and the ring slipped at cycle 42. The cause is therefore the present select generator, not the gear change. Its window now closes later, which is the likely mechanism, but this has not been confirmed.

In the CI run of commit 2f3e3f4 the loop bench started 16.9 ps of edge error a cycle from lock, with the band found on the ring's own deck and the trim calibrated in the core, and tt then locked and held all 32 tracking cycles (static error 5.05 ps on I, spur -34.97 dBc on Q). The select edges still land within 3.4 ps of the stage-1 crossings in the injection bench (note on the select edges), so the mechanism is still present and the note stays open.
