# Swap of bias: ring too fast after the bias changed

## 1 Failure

A swap of the transistor bias for its stand-in, run after the bias had been revised, found 4.21 GHz at vfine = 0.30 V and 4.37 GHz at 0.40 V at code 16, so 4.0 GHz needed vfine = 0.157 V, below the fine span. The same swap had locked earlier in the day at vfine = 0.322 V.

## 2 Cause

The stand-in feeds its diode devices with currents fitted to the transistor bias. The revised bias has an 80 kOhm reference resistor in place of 90 kOhm (3.8 uA at tt), which raised the unit current seen by a unit tail at 0.15 V from 1.50 to 1.63 uA and the fine current per unit from 0.85 to 0.89 uA (vfine = 0.20 V) and from 2.73 to 2.75 uA (0.50 V). The stand-in delay_cell, tuned on the old fit, then ran on too little current, and the transistor bias looked fast against it.

## 3 Fix

The stand-in bias was refitted by a DC sweep of the transistor bias into one unit tail on vbn and one on vfn (drains at 0.15 V). The stand-in now feeds 1.84 uA into its unit diode, 1.00 + 7.69 x - 2.20 x^2 uA into its fine diode (x = vfine - 0.20 V, in volts) and 3.8 uA into its pump diode, and the stand-in ramp capacitance was retuned to 6.9 fF. The bias swap then finds 4.0 GHz at vfine = 0.295 V and locks with 22 locked reference cycles at tt. The fit must be repeated whenever the transistor bias changes.
