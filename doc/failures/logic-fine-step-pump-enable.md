# Control logic: the fine step's requests made no packet, since cp_en was low

## 1 Failure

In state FINE the sequencer drove `fup` or `fdn` for each burst of up to 255 reference cycles while `cp_en` stayed low; `cp_en` rose only at the end of ALIGN. The pump's one-shot is `pulse = NOR(win, trip, enb)` with `enb` the inverse of `cp_en` (`cells/cp.sp`), so without `cp_en` it makes no packet, and `fup` and `fdn` only set the direction of a packet that `cp_en` allows. The fine step therefore never moved vfine on the transistors, and a cold start locked only where the count at the preset voltage happened to read 128.

The project's benches did not see it. The loop model made a packet on every request whatever `cp_en` was, so the model bench's lock time and the logic bench, whose analog core is that model, saw a working fine step. The sequence testbench in `tests/logic/` moved its fine voltage on `fup` and `fdn` the same way. The cp bench drove its requests with `cp_en` high, as a program of its own, not as the sequencer drives them. The loop bench starts after the fine step, in manual mode.

Runs that showed it, once the model's pump and the sequence testbench made a packet only with `cp_en` and the cp bench took the sequencer's own controls (the code of commit ca8f38c for the logic and model, commit 08149df on the sequencer before the fix for the cp bench):

- Logic bench, local `signoff sim signoff/cirmo.toml logic`: 5 of 23 cases failed (the cold starts at tt 250 MHz, ss 175 MHz, ff 175 and 250 MHz, and the register case at 250 MHz), with a lock time of at least 6.08 us against 5 us.
- Model bench at tt, local `signoff sim`: every case passed with a lock time of 4.92 us, because the counts at the preset landed on 128 without a burst. A script outside the benches, which is not committed, ran the model's three cold starts on each corner's parameter file (`tests/cases/model_CORNER.toml`): at ss and 175 MHz `search_fail` rose after 12.98 us, and the other eight locked.
- cp bench at tt, local `signoff sim signoff/cirmo.toml cp --corner tt` (227 s of CPU): the first four cycles of the sequencer's first up burst and first down burst moved vfine by -0.0010 to -0.0002 mV a cycle against an acquisition packet of 0.468 mV up and 0.458 mV down in the same run, a request ratio of -0.0014 packets against the own row's 0.5.

## 2 Fix

The sequencer sets `cp_en` in the cycle in which a burst starts and clears it when the burst stops, so each request of `fup` or `fdn` gives one acquisition packet in its direction (`boost` is high in FINE). Between bursts, while the trim search counts the detector's calibration decisions, `cp_en` stays low, so those decisions never reach the filter; during a burst the request overrides the detector's decision in the pump's direction gates. The model's sequence does the same, and the model's core accepts `cp_en` beside `cal_en` only with a request.

Runs of the fix (commit 93cd879 for the logic and the model, its merge with the cp bench for the cp bench):

- Logic bench, local `signoff sim`: 0 of 23 failures, lock time 3.32 us, monitor 0 counts off 128, 7.68 reference periods to the loss flag, as before the fault was shown.
- Model bench at tt, ss and ff, local `signoff sim -j 3` (867 s of CPU): every row met, lock times 3.24, 3.32 and 2.26 us, as before.
- cp bench, local `signoff sim -j 2 signoff/cirmo.toml cp --corner tt,ss,ff` on commit 9d34a26 (568 s of CPU for the three corners): the request cycles moved vfine by 0.451 to 0.480 mV at tt, 0.410 to 0.422 mV at ss and 0.534 to 0.574 mV at ff, request ratios of 1.018, 1.010 and 1.018 packets against the row's 0.5; the largest step between the bursts with the preset off was 6.8 to 12.0 uV.
