# Injection mux with swapped device terminals

The first netlist of inj_mux listed its transmission-gate devices as drain, source, gate. BSIM-CMG instances take drain, gate, source and bulk, so the select lines landed on the channel and the outputs sat near 0.45 V whatever the inputs did. The devices were reordered to `d g s b`, after which outp follows fbp with sel low and refp with sel high.
