* sheaf-strobe block run: dq_rx DC transfer against its input level and Vref
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
xbias nbias pbias vdd 0 bias

* pad level and Vref
vin pad 0 0.1
vvref vref_source 0 0.1
rvref vref_source vref 500

* receiver and the deskew line behind it, at mid code
xprotect pad gate vdd 0 rx_protect
xrx gate vref rx_p rx_n nbias pbias vdd 0 dq_rx
xline rx_p rx_n 0 0 0 0 0 0 vdd line_p line_n nbias vdd 0 dq_delay

* Vref outer, pad level inner
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vin -0.06 0.3 0.005 vvref 0 0.26 0.01
let rx = v(rx_p) - v(rx_n)
let level = v(vref)
wrdata rx_transfer.dat rx level
.endc
.end
