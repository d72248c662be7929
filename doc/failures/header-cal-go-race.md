# cal_header: the falling CAL_GO edge cleared CAL_DONE

CAL_GO first went straight to the CAL_DONE latch (reset when CAL_GO and arm are high) and,
through one inverter, to the arm latch (set when CAL_GO is low and CAL_DONE is held). On the
host's slow falling edge the inverter switched near 0.65 V at ff_hot, arm was set while CAL_GO
still held the reset nfet on, and CAL_DONE cleared on the falling edge. The header then
switched the logic on again without a new CAL_GO.

CAL_GO now enters through a Schmitt stage, and two inverters after it give go and go_low.
CAL_DONE is cleared by go and arm is set by go_low, which rises only after go has fallen, so
the two terms never overlap. The second search now starts on the rising edge only
(cal_done_held 1, cal_done_search 0 at tt, ss_cold and ff_hot; bench cal_header, schematic).
