# detector_bank: the search ran every code to 15 at ss_cold

The first search on the extracted bank at ss_cold picked code 15 for all four detectors,
and their triggers then sat 13 to 21 mV over target (trim bench, nominal sample). Each trial
code was set while the detector still held the last decision. Once a decision had read high,
the next, higher trial code had to bring the output back down, and at ss, 0 C neither node
could do that within the 0.5 s step: node x climbs on the few pA of the cold reference, and
node y falls only through the nfet_01v8_lvt leakage load of the starved stage, about a
hundredth of that. Every later decision read high again.

Holding x at VAUX with READY low for 1 ms before each decision was not enough, because y
stayed high. Each channel now has a READY inverter and an nfet_01v8 that pulls y low while
READY is low, so a decision starts from x high, y low and WR low. It can then only err
downwards, by the overdrive that the step cannot resolve. On the extracted bank at ss, 0 C a
detector 5 mV over its trigger reads high 0.45 s after READY rises (34 ms at tt, 27 C). With
a 1 s step the nominal search at ss_cold picks code 13 for all four detectors, and the worst
trigger error is -6.9 mV (schematic); a 2 s step chose the same codes. The calibration logic
must strobe READY in the same way and wait as long.
