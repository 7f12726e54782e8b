* Bench reference current mirror

.subckt bench_reference IOUT IIN VDDR VSS

* Input branch
* The lower device is long for matching. The cascode has four times its width at half
* its length, so it needs less gate drive and leaves only 0.13 to 0.19 V across the
* lower device. That self-cascode holds 9.84 to 10.0 uA with IOUT anywhere from 0.9 to
* 1.3 V at every corner, even with 0.32 V of headroom at 1.62 V.
xinput_lower   input_mid IIN VDDR      VDDR sky130_fd_pr__pfet_01v8 w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode IIN       IIN input_mid VDDR sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Output branch, a copy of the input
xoutput_lower   output_mid IIN VDDR       VDDR sky130_fd_pr__pfet_01v8 w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutput_cascode IOUT       IIN output_mid VDDR sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Pin capacitance
cpin IOUT VSS 50f

.ends bench_reference
