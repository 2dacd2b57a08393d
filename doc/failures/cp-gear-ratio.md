# Acquisition gear short of eight times the tracking packet

The first pump built the acquisition gear from legs scaled by nfin alone (one tracking fin, seven more for acquisition) and measured a gear ratio of 7.0 at tt. Two causes were found. The one-shot ran 13% longer in the acquisition gear, because the wide legs kicked the local gates nb and pb through their gate-source capacitance, and 20 fF of decoupling could not hold them. The tracking leg also delivered about 20% more charge per fin than the acquisition leg, because every inner node of a stack carries the same fixed wire load, and that charge drains into vfine after each packet whatever the width of the leg.

The local gates now carry 300 fF each, which holds the one-shot width within 2% between the gears. The tracking leg is two fins and the acquisition leg seventeen, one fin more than the nfin ratio, which brings the ratio to 7.96 at tt, 8.02 at ss and 7.80 at ff. The extra fin compensates a wire load that does not scale with the corner, so the ratio moves a little between corners.
