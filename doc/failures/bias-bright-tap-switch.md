# vlvh_detector: switching the pull-up tap for bright light overshot

Bright light was first selected by moving the pull-up gate of the VL and VH detectors from TAP9 to TAP8, which should have scaled 1.1/1.3 V to about 1.38/1.63 V. The VL level went to 1.75 V instead, and the bright VH level left the 0.6 V to 2.0 V sweep at 70 C. At these rail voltages the pull-up runs with 0.8 V to 0.9 V on its gate and leaves subthreshold, so its current no longer grows faster than the pull-down's and the crossing becomes shallow.

The bright levels are now two separate detectors (VL_BRIGHT and VH_BRIGHT) with their own sizes and the pull-up on TAP8. A transmission-gate selector driven by BRIGHT picks the dim or bright second-stage output for ABOVE_VL and ABOVE_VH. The bright detectors sit below their levels at 1.3 V, so they add little to the dim-light draw.
