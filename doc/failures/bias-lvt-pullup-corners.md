# vlvh_detector: lvt pull-up moved the levels at ff_hot

The first detector compared a pfet_01v8_lvt pull-up, mirrored from the top stage of the VAUX/16 divider, with an nfet_01v8 pull-down on a lower tap. At tt the level could be placed anywhere by sizing, but it rose by about 450 mV from tt 27 C to ff 70 C and by about 5 mV/K at tt. The lvt pfet threshold moves by about 90 mV between the ss and ff corners and does not track the nfet_01v8 threshold, so the difference that sets the level was not stable.

We now compare a regular pfet_01v8 pull-up (gate at VAUX·9/16 below the rail, or 8/16 for the bright levels) with a regular nfet_01v8 pull-down on VAUX/4. The two regular devices move together across corners, and the DC levels stay within about -90 mV and +130 mV of tt over tt, ss and ff at 0 C and 70 C. The lvt pfet is kept only in the divider, where its threshold cancels out of the ratio.
