Cascode well forward-biased at turn-on
======================================

With M9's well on CASCODE, M11 (W 1) pulled CASCODE to VDD ahead of the gate at turn-on, and the gate side of M9 was forward biased by 0.35 V at ff_hot. The boost capacitor top, which dips under VDD at turn-off, went 0.36 V under it once the well's junction loaded CASCODE.

M11 has the least width, so the gate follows CASCODE up within 0.17 V at ff_hot; M9 is W 6, which discharges the gate before the boost capacitor droops (W 3 made it worse), and the boost capacitor is 20 x 20 um: no junction is forward biased by more than 0.33 V.
