# div16: singular dummy load on ckb

The divide-by-16 carried a pair of bare gates on ckb (drain, source and body tied to one rail) so that q and qb of the ring see equal loads. At ff and -40 C the operating point of every bench that held div16 failed, and ngspice reported a singular matrix at the internal drain node of the dummy PMOS.

The OSDI model leaves a device with no drain-to-source voltage and no current without any conductance on its internal nodes. The dummy is now a small inverter of the same fins driving its own wire load, which presents the same gate load on ckb and gives the model a defined node.
