# Swap of pd: early on every cycle

## 1 Failure

With the transistor pd in place of its stand-in (trim code 16, cal_en low), early was high on every reference cycle of the run at tt, during alignment as well as after it. The loop therefore pumped vfine down at every cycle, and the injected-edge error slewed from +13.8 ps through zero to -7.8 ps by the end of the 40 cycles without a single late decision. The run reports 27 cycles within 10 ps only because the slew crossed the band during the run. The same happened with the transistor inj_mux swapped in as well (early on all 38 cycles, error from +11.9 to -6.4 ps), so the stand-in mux inside the detector's replicas is not the cause.

## 2 Cause

The detector is not stuck. Started 30 ps slow (ring late) with the same fine setting, the pd swap decided late until the error reached -16 ps and then balanced there, with early and late alternating and a mean error of -16.8 ps over the last 16 cycles. Against the injected-edge error, the detector's zero therefore lies near -17 ps at trim code 16 in this loop, where the stand-in detector's lies near +0.6 ps. A run that starts fast never reaches it within 40 cycles, and one that reaches it is 7 ps outside the lock band. The successive-approximation trim of the pd bench (benches/pd.py, trim_search) run on the same local corner ended at code 0 with the stand-in inj_mux and with the transistor inj_mux, but that bench builds its stimulus from ref_buf and inj_mux, which were stand-ins in the first case and partly so in the second, so it does not settle whether the trim range covers this offset.

## 3 Fix

No fix was made in a stand-in, and the block was not edited. The finding goes to the integrator for the pd. The bench now also prints the number of equal decisions at the end of the run and counts a run as locked only if it ends with fewer than 16 equal decisions in a row, because 16 equal decisions is loss of lock. The pd swap, and the inj_mux and pd swap, fail under that rule. The swap should be repeated with the trim code that the calibration finds on the whole transistor deck (`--trim`).
