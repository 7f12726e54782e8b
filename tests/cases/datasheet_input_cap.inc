* datasheet input_cap case: 25 fF on BL and 40 fF on BLB in place of the macro, with the bench's steps
.param vdd=1.8 step=0.05

* control levels, named as inside the macro
vpd pd 0 pwl(0 {vdd} 10.2n {vdd} 10.28n 0)
vready ready 0 pwl(0 0 20.2n 0 20.28n {vdd})
xdut top

.subckt analog
vpch pch_n 0 pwl(0 {vdd} 20.05n {vdd} 20.13n 0 22n 0 22.08n {vdd})
.ends analog

.subckt top
xana analog
.ends top

* bitlines stepped as in the bench, each through 100 Ohm and an ammeter
vbl bl_src 0 pwl(0n {vdd} 2n {vdd} 2.08n {vdd-step} 4n {vdd-step} 4.08n {vdd} 50n {vdd} 50.08n {vdd-step} 52n {vdd-step} 52.08n {vdd})
rbl bl_src bl_in 100
vibl bl_in bl 0
vblb blb_src 0 pwl(0n {vdd} 6n {vdd} 6.08n {vdd-step} 8n {vdd-step} 8.08n {vdd} 54n {vdd} 54.08n {vdd-step} 56n {vdd-step} 56.08n {vdd})
rblb blb_src blb_in 100
viblb blb_in blb 0

* known loads, with a leak on BL that a baseline must take out
cbl bl 0 25f
rleak bl 0 1g
cblb blb 0 40f
