* sa_ctrl power-down, sense-enable and precharge control

.subckt sa_ctrl VDD VSS PD PCH SAE SEQ_READY SEQ_HOLD VDDS SEQ_RST_N PDI PDI_B PCH_N SAE_INT READY

* power-down buffers
* Every PMOS that is off in power-down has fingers 1.26 um wide: the kit's hvt PMOS leaks 94 pA/um
* at ff, 1.98 V and 85 C in its bins from 1 to 1.26 um, 33 pA/um at 1.26 and 7 pA/um from 3 um up.
xpdbp PDI_B PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 m=4 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ four fingers, wide, so PDI_B reaches VDD within 0.3 ns of the release at ss_cold and the precharge, footer and bias come on in time; off in power-down
xpdbn PDI_B PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the footer and the isolation gates
xpdp PDI PDI_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 m=2 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two fingers on the buffers' diffusion; holds the header off in power-down
xpdn PDI PDI_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns on the header at the release; off in power-down

* sequencer rail header
xhead VDDS PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 m=4 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ rail up in under 2 ns at ss_cold; about 0.16 nA off at ff_hot
xrail VDDS PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the rail at VSS in power-down, so its level and the clock's pumping do not follow the header's leak

* sequencer reset, released once VDDS is up
xrsp1 rst_b VDDS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against the long NMOS, so rst_b falls only near the full rail
xrsp2 rst_b PDI_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds reset in power-down
xrsn1 rst_b VDDS rsn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, to lift the switching point of the rail detector
xrsn2 rsn PDI_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ isolation, no current at any VDDS in power-down
xrsop SEQ_RST_N rst_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off in power-down
xrson SEQ_RST_N rst_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* ready, isolated in its first stage
xrdp1 rdy_b SEQ_READY VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xrdp2 rdy_b PDI_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xrdn1 rdy_b SEQ_READY rdn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-stack
xrdn2 rdn PDI_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ isolation
xrop READY rdy_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the pin, off in power-down
xron READY rdy_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ holds the pin at VSS in power-down

* latch clock, sae and the wake state
* The latch clock waits for the sequencer's reset release, never for READY, so the read of the
* release cycle fires on time. SEQ_RST_N is low whenever PD is high, so it also carries PD.
xsap1 sae_b SAE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ resets the latch after SAE falls
xsap2 sae_b SEQ_RST_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same
xsan1 sae_b SAE san VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall, the critical edge of the sense path
xsan2 san SEQ_RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xsop SAE_INT sae_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 m=4 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ four fingers, clock into about 10 fF within the 0.3 ns budget, off in power-down
xson SAE_INT sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ reset edge

* precharge request and hold, isolated in their first stage
xpcp1 pch_b PCH VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xpcp2 pch_b PDI_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xpcn1 pch_b PCH pcn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-stack
xpcn2 pcn PDI_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ isolation
xhdp1 hold_b SEQ_HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xhdp2 hold_b PDI_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xhdn1 hold_b SEQ_HOLD hdn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-stack
xhdn2 hdn PDI_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ isolation

* precharge driver, pch_en = pch_b nand hold_b
xenp1 pch_en pch_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off in power-down
xenp2 pch_en hold_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off in power-down
xenn1 pch_en pch_b enn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-stack
xenn2 enn hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-stack
xchp PCH_N pch_en VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases the precharge
xchn PCH_N pch_en VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 15 fF of precharge gates in 0.15 ns
.ends sa_ctrl
