# xor_pd: unbalanced output drive

With an output inverter of 5 um PMOS and 2 um NMOS, the scratch output-resistance run at tt (50 uA forced into the output in each static state) gave 675 ohm pulling up and 395 ohm pulling down. Unequal drive resistance in series with the filter's first resistor shifts the filtered average away from vdda times the duty. The driver was resized to 7.5 um and 1.8 um, which gave 437 ohm and 442 ohm at tt.

The same run showed the output's falling edge 76 ps later than its rising edge, because the XNOR node was pulled up by weaker series PMOS pairs than it was pulled down. Widening the pull-up halves from 1 um to 1.5 um brought the difference to 22 ps at tt.
