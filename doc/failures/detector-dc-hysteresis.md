# detector_bank: a DC sweep in normal operation hopped between the two output states

The first measurements found each trigger with a DC sweep of VPD, as in normal operation. Inside the hysteresis window of about 3 mV both output states exist, and ngspice does not follow one branch: with gmin at 1e-15 S every point of the sweep falls back to gmin stepping from scratch, and the solution jumped between the states from one point to the next. The last rising edge of the sweep came out up to 2 mV below the rising trigger, and the same sweep downwards gave no hysteresis at all. A slow transient ramp kept the state, but it lagged the DC trigger by up to 5 mV at 0.1 mV/ms and still by about 1 mV at 0.03 mV/ms, which took nine minutes of CPU at tt.

The hysteresis leg is held off while CAL_SEL is high, so in the calibration path the detector has a single DC solution. While WR is low in normal operation the leg is off as well, so that single solution trips exactly at the rising trigger. The bench therefore finds each trigger through the divider taps, with the searched code and HALF low, by bisecting over DC operating points (each costs about 0.3 s, so a uniform sweep fine enough would take several minutes). Two extra points 1 mV either side of the result must agree with it.
