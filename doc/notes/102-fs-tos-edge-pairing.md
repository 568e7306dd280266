# 102. T_os in fs paired the edges of two packets

## 102.1 Failure

fs measured T_os with one trigger on the second rise of PH2 after 4 us and a
target on the second fall after 4 us, each counted on its own. When PH2 is high
at 4 us, the first fall after 4 us ends the packet in progress, so the second
fall ends the packet of the first counted rise while the second rise starts the
next one. The figure then reads T_os less one period, and packet_tos fails
although the one-shot is sound. Counted from 5.6 us, where PH2 is high, the
waveform of the fs run at typ (fs_packet.dat) gives -682.8 ns that way.

## 102.2 Fix

The rise is measured first (second rise after 4 us), and the fall is the first
fall after that rise, as the gap measures in the same bench already do. T_os is
the difference of the two. On the same waveform this reads 302.6 ns whether
counting starts at 4 us or at 5.6 us, and fs at typ prints tos_ns = 302.65.
