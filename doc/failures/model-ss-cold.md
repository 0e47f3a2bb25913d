# Model agreement lost at ss_cold by a starved loop return

With the rebuilt N command path the model bench missed model_agreement at ss_cold, code 0: 3.60 and 3.68 % against 3 % on the schematic and on the extracted cell (`signoff sim ... model`, 2026-12-25), while codes 16 and 31 held. Evaluating the fitted gm law on the probed pair currents instead of the fitted ones gave at most 1.15 % at every code, so the pair-current model could not follow the transistors' handover at ss_cold. Five changes of the fit (the sampling it emulates, the current weighting, a code-dependent P-tail edge, a free headroom power, the loop offsets held at zero) moved the miss between corners or made it worse.

The cause was in the circuit. XMF3 returns I_N/3 to LS at W/L = 1, and at ss_cold and 3.0 V it leaves saturation inside the handover, so ML2 loses up to 7 % of I_T and the N command bends in a way that changes with the code. The review of the changed plan found the same margin (0.048 V at the knee).

Fix: XMF2A-C, XMF3 and XMK4A-C are W = 8 um, L = 4 um. model_agreement at ss_cold fell to 2.32 % on the schematic and 2.66 % on the extracted cell, and at ss_hot to 2.36 % on the schematic, with gm_flat and gm_loop_settle unchanged within 0.3 point and 0.05 us.
