# Slow PDI_B in the release cycle

With PD released 1.0 ns after the edge, the release cycle leaves only 1 ns of precharge before PCH falls at 2.0 ns. In the delay bench at ss_cold the pair, which rests near 0.35 V in power-down, did not start to rise until 2.0 ns, when PCH was already falling (signoff sim of the delay bench on 2026-12-25, sa_core extracted). A scratch copy of the bias deck with PDI_B and PCH_N probed showed why: PDI_B, driven by a 1 um pfet_01v8_hvt in sa_ctrl, reached only 0.85 V 0.5 ns after PD's fall and 1.49 V after 1.2 ns at ss_cold, so the precharge gate, the footer and the bias switch all came on late. The long timing device of a start-up pulse in sa_bias, then on PD_B, added about 20 fF to it.

The PDI_B pull-up is now 4 um wide and the PDI pull-down 2 um. PDI_B now reaches VDD within 0.3 ns of PD's fall at ss_cold, PCH_N falls about 0.5 ns after it, and the pair is restored by 0.8 ns after the release (the same scratch deck). The wider off devices leave the power-down current at 1.14 nA at ff_hot (standby).
