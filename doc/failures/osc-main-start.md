# osc_main sat at a balanced point

With EN high from time zero, the operating point put the timing node midway through the
Schmitt trigger's window and the oscillator never started, while its starved stages drew
about 60 nA. Enabled from low, it started every time. The timing node is now held at VSS while
EN is low, so every enable starts the ramp from the same end. The core enables it from the
main-enable latch, which is low from power-up.
