* ----------------------------------------------------------------------------
* dco_bias_tb.sp    DCO leg bias current over temperature and supply
* ----------------------------------------------------------------------------

* Corner
* The process lines are edited for the other corners: mos_ss with res_wcs,
* mos_ff with res_bcs.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2

.include ../../blocks/dco_bias.sp

* ----------------------------------------------------------------------------
* Bias and leg probes
* ----------------------------------------------------------------------------
* One coarse unit of each enable reads the current that a leg mirrors, held
* in saturation at vdd/2. The probes have their own supply.
vbias     vdd       0         {vdd}
vprobe    vdd_probe 0         {vdd}
vmid      mid       0         {vdd/2}
vpd       pd        0         0
Xbias     vbn       vbp       rbn       rbp       pd        vdd       0         dco_bias
XPn       probe_n   vbn       0         0         sg13_lv_nmos  w=3u  l=0.26u   $ n enable unit
XPp       probe_p   vbp       vdd_probe vdd_probe sg13_lv_pmos  w=6u  l=0.26u   $ p enable unit
vsense_n  mid       probe_n   0
vsense_p  probe_p   mid       0

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------
* Temperature from -40 to 105 C at 1.14 and 1.26 V. The span is the largest
* over the smallest probe current. The last run holds pd high.
.control
set num_threads=1
foreach supply 1.14 1.26
  alter vbias dc=$supply
  alter vprobe dc=$supply
  alter vmid dc=$supply/2
  dc temp -40 105 5
  let leg_n_ua = 1e6 * i(vsense_n)
  let leg_p_ua = 1e6 * i(vsense_p)
  let bias_ma = -1e3 * i(vbias)
  let span_n = vecmax(leg_n_ua) / vecmin(leg_n_ua)
  let span_p = vecmax(leg_p_ua) / vecmin(leg_p_ua)
  let cold_n = leg_n_ua[0]
  let room_n = leg_n_ua[13]
  let hot_n = leg_n_ua[29]
  let room_ma = bias_ma[13]
  echo "vdd $supply: leg_n_ua -40 C = $&cold_n, 25 C = $&room_n, 105 C = $&hot_n"
  echo "vdd $supply: span_n = $&span_n, span_p = $&span_p, bias_ma at 25 C = $&room_ma"
end
alter vpd dc=1.2
alter vbias dc=1.2
alter vprobe dc=1.2
alter vmid dc=0.6
op
let standby_ua = -1e6 * i(vbias)
echo "pd high, 27 C: standby_ua = $&standby_ua"
.endc

.end
