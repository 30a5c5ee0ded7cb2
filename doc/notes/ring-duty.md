# Ring: duty at divide-by-1

The duty bench measures clk_out at the band centred nearest 896 MHz with vctrl at vdda/6 and at the band centred nearest 704 MHz with vctrl at 5 vdda/6, 16 mismatch samples a corner. The first tap buffer had its input inverter at 1.5/2.5 um (pmos/nmos). The duty bench at ss (signoff sim, schematic) read 51.1 to 55.9%, so duty_high was missed in 3 of 16 samples at band 11, vdda/6, while ff read 47.9 to 51.1%. Scratch runs of the ring alone showed that 1.8/2.2 um lowers the duty of ck by 2.4% at ss and 1.4% at ff, and that size is in the netlist. The same bench then read 47.3 to 50.7% at tt and 48.7 to 52.5% at ss.

Two ff samples (3 and 13) never reached the first transient: the operating point failed gmin and source stepping, and the pseudo-transient start ran past the 30-minute limit. With rshunt at 1 Tohm sample 3 finished in 32 s, but sample 2 then hung in the same way. With gmin at 100 pS as well, sample 6 hung instead. With KLU, gmin at 100 pS and rshunt at 1 Tohm together, the operating points of samples 2, 3, 6 and 13 all converged (ngspice, op alone), so every deck now sets these three options. The finished run of sample 3 also showed outdiv starting at divide-by-2 and changing to divide-by-1 at 14.5 ns, inside the measuring window, which read a 54.0% cycle. The duty bench now settles for 20 ns and the droop starts at 30 ns.

## Mixed pull-ups

With the mixed lvt and regular pull-ups and lvt nfets the same 1.8/2.2 um tap inverter gave 52.6 to 56.0% at tt and 53.6 to 58.3% at ss (duty bench, signoff sim, schematic), so duty_high was missed in 11 and 16 of 16 samples. Nominal scratch runs of clock_path and div16 at the duty bench's bands put clk_out at 56.6% (ss, band 3, vdda/6) with 1.8/2.2 um, 50.0% with 3/1.5 um and 44.4% with 4.2/1 um. At 3/1.5 um ff read 49.3% (band 43, vdda/6) and 48.6% (band 63, 5 vdda/6), and that size is in the netlist. The duty bench figures at every corner are in doc/notes/ring-crossings.md.
