ac and transient plots in one raw file
* ------------------------------------------------------------------
* two_plots.cir -- RC low-pass, complex and real plots together
* ------------------------------------------------------------------

Vin in  0 dc 0 ac 1 sin(0 1 1k)
R1  in  out 10k
C1  out 0   1n

.control
ac dec 5 1 100k
tran 10u 2m
write two_plots.raw ac1.all tran1.all
set filetype = ascii
write two_plots_ascii.raw ac1.all tran1.all
.endc
.end
