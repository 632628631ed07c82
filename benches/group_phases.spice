* access phases of one column group, timed as the sequencer times them
* Accesses start at 0 ns and repeat every 20 ns. Every control edge lands 0.25 ns after its clock edge,
* the sequencer's clock-to-output time, and iso, sense and sep a further spread later. The deck
* defines unc (1 for an uncompensated latch) and spread. A row that the deck reads has its global row
* line high from 8.25 ns to 16.25 ns of its access.

veq eq_source 0 pulse({vdd} 0 3.25n 50p 50p 15.95n 20n)
req eq_source eq_in 50
viso iso_source 0 pulse({vdd} {vdd*unc} {3.25n+spread} 50p 50p 5.95n 20n)
riso iso_source iso_in 50
voc oc_source 0 pulse(0 {vdd*(1-unc)} 4.25n 50p 50p 3.95n 20n)
roc oc_source oc_in 50
vbias bias_source 0 pulse(0 {vdd*(1-unc)} 4.25n 50p 50p 3.95n 20n)
rbias bias_source bias_in 50
vfx fx_source 0 pulse(0 {vdd} 10.25n 50p 50p 5.95n 20n)
rfx fx_source fx_in 50
vsense sense_source 0 pulse(0 {vdd} {12.25n+spread} 50p 50p 5.95n 20n)
rsense sense_source sense_in 50
vsep sep_source 0 pulse(0 {vdd} {13.25n+spread} 50p 50p 3.95n 20n)
rsep sep_source sep_in 50
