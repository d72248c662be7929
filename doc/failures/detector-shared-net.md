# detector_bank: a latch node shared its name with a mirror leg

In the first bank the storage node of LD250's bit-3 latch and the source of the switched mirror-output leg had the same net name, so the leg's pfet switch tied VAUX to the latch node. The bank drew 4.4 uA at VPD 0.3 V and LD250 never tripped. The latch nets now carry their own prefix, and the bank draws 812 pA at VPD 0.42 V, tt.
