Boost capacitor floating at switch turn-on
==========================================

In the first bootstrap switch the capacitor's bottom plate floated between M3 letting go and M2 conducting, so charging the gate pulled it to -0.5 V and forward-biased junctions.

The bottom plate is released 1 to 2 ns later through HOLD_LATE, an RC of res_high_po and a MOS capacitor.
