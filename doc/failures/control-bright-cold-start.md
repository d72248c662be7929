# Cold start stalled in the bright window

In the first cold-start runs at 100 nW, VAUX climbed to about 1.59 V and stayed there. While
VAUX was still low the detector outputs were undefined, the BRIGHT latch came up set, and with
VPD at 0.33 V (between LD310 and LD370) nothing reset it. The rail detectors then looked for
the bright VH of 1.6 V, which the aux pump cannot reach from 100 nW, so ABOVE_VH never fired.

The BRIGHT latch is now held reset until the main-enable latch has been set at the first VH
crossing, so cold start always aims at the dim VH of 1.3 V, and BRIGHT moves only the running
aux window.
