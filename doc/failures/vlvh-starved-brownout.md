# vlvh_detector: starved second stages stopped working at 0.8 V

The second stages were first starved by a pfet_01v8 with its gate at VAUX/2 and an nfet_01v8 with its gate at VAUX/4. At VAUX 0.8 V these give 0.4 V and 0.2 V of drive, so the stages were practically off. In the latch bench ABOVE_VH stayed high after its sense node had fallen, and the brown-out never cleared the main enable.

Both starving devices now take their gate from VAUX/4 of the divider. The pfet sees 3/4 of VAUX (W=0.42 L=4) and the nfet is an lvt device (W=0.42 L=1), so the stage still switches at 0.8 V and its crowbar current stays under about 2 nA at 1.3 V.
