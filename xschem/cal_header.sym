v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -240 100 -240 {}
L 4 100 -240 100 240 {}
L 4 100 240 -100 240 {}
L 4 -100 240 -100 -240 {}
L 7 -40 -260 -40 -240 {}
T {VAUX} -35 -236 0 0 0.2 0.2 {}
B 5 -42.5 -262.5 -37.5 -257.5 {name=VAUX dir=inout}
L 7 40 -260 40 -240 {}
T {VLOG} 45 -236 0 0 0.2 0.2 {}
B 5 37.5 -262.5 42.5 -257.5 {name=VLOG dir=inout}
L 7 0 240 0 260 {}
T {VSS} 5 224 0 0 0.2 0.2 {}
B 5 -2.5 257.5 2.5 262.5 {name=VSS dir=inout}
L 7 -120 -200 -100 -200 {}
T {MAIN_EN} -95 -206 0 0 0.2 0.2 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=MAIN_EN dir=in}
L 7 -120 -160 -100 -160 {}
T {CAL_GO} -95 -166 0 0 0.2 0.2 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=CAL_GO dir=in}
L 7 -120 -120 -100 -120 {}
T {DONE_LOG} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=DONE_LOG dir=in}
L 7 -120 -80 -100 -80 {}
T {READY_LOG} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=READY_LOG dir=in}
L 7 -120 -40 -100 -40 {}
T {REQ_LOG} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=REQ_LOG dir=in}
L 7 -120 0 -100 0 {}
T {FORCE_DIM_LOG} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=FORCE_DIM_LOG dir=in}
L 7 -120 40 -100 40 {}
T {DIV_EN_LOG} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=DIV_EN_LOG dir=in}
L 7 -120 80 -100 80 {}
T {CAL_SEL_LOG} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=CAL_SEL_LOG dir=in}
L 7 -120 120 -100 120 {}
T {HALF_LOG} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=HALF_LOG dir=in}
L 7 -120 160 -100 160 {}
T {LOAD_LOG} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=LOAD_LOG dir=in}
L 7 100 -200 120 -200 {}
T {RST_N} 95 -206 0 1 0.2 0.2 {}
B 5 117.5 -202.5 122.5 -197.5 {name=RST_N dir=out}
L 7 100 -160 120 -160 {}
T {CODES_VALID} 95 -166 0 1 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=CODES_VALID dir=out}
L 7 100 -120 120 -120 {}
T {CAL_REQ} 95 -126 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=CAL_REQ dir=out}
L 7 100 -80 120 -80 {}
T {CAL_DONE} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=CAL_DONE dir=out}
L 7 100 -40 120 -40 {}
T {READY} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=READY dir=out}
L 7 100 0 120 0 {}
T {FORCE_DIM} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=FORCE_DIM dir=out}
L 7 100 40 120 40 {}
T {DIV_EN} 95 34 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=DIV_EN dir=out}
L 7 100 80 120 80 {}
T {CAL_SEL} 95 74 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=CAL_SEL dir=out}
L 7 100 120 120 120 {}
T {HALF} 95 114 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=HALF dir=out}
L 7 100 160 120 160 {}
T {LOAD} 95 154 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=LOAD dir=out}
T {@symname} -100 -290 0 0 0.3 0.3 {}
T {@name} 100 -290 0 1 0.3 0.3 {}
