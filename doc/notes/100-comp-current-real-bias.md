# 100. Comparator current on the real bias

## 100.1 Failure

The comparator benches took IB from an ideal 5 uA. Once comp_tb drew it from
vfc_bias, which gives 7.07 uA at fast_hot and 3.74 uA at slow_cold, the
comparator drew 43.31 uA at fast_hot against the 40 uA of comp_current. The
block draws about 6.1 units of IB (the input diode, a tail of 4 and the second
stage), so its current follows the bias spread of almost 2:1.

## 100.2 Fix

The tail mirror XMPT is cut from 16 to 12 um (a tail of 3 units). On the real
bias comp_tb then gives 34.82 uA at fast_hot, and the delay at 10 mV overdrive
rises from 35.62 to 40.43 ns at slow_cold, the corner with the least bias.
Hysteresis moves by less than 0.25 mV because it is set by the ratio of the
cross-coupled loads to the diodes, not by the tail. The second stage draws
about 8 uA at fast_hot (the total less five units), so halving it would have
saved about 4 uA, too little on its own.
