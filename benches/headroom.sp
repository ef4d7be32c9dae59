* headroom: drain-source voltage against saturation voltage of each branch, window state
.include spice/core.spice
.include spice/chain.spice
.include benches/rf_source.inc

VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref 1u
VTH vthr vbdet 3m
VRF emf 0 0
XSRC emf rfin rf_source
VEN en_in 0 {vdd}
VDIS dis_in 0 0
VSMP smp_in 0 0
XIP vdd 0 rfin iref vbdet vthr en_in dis_in smp_in dout chain
CDOUT dout 0 5f

.control
set num_threads=1
op
echo "device  vds_mV  vdsat_mV  margin_mV  ids_uA"
foreach device xin.xmh.nsg13_lv_pmos xin.xms.nsg13_lv_pmos xin.xmp.nsg13_lv_pmos xin.xmn.nsg13_lv_nmos xin.xmf.nsg13_lv_nmos
+ xg1.xms.nsg13_lv_pmos xg1.xm2.nsg13_lv_nmos xg1.xm1.nsg13_lv_nmos xg1.xmk.nsg13_lv_nmos xg1.xmd1.nsg13_lv_nmos
+ xg2.xms.nsg13_lv_pmos xg2.xm2.nsg13_lv_nmos xg2.xm1.nsg13_lv_nmos
+ xg3.xms.nsg13_lv_pmos xg3.xm2.nsg13_lv_nmos xg3.xm1.nsg13_lv_nmos xg3.xmd1.nsg13_lv_nmos
+ xcore.xdet.xmt.nsg13_lv_nmos xcore.xdet.xmts.nsg13_lv_nmos xcore.xdet.xmrf.nsg13_lv_nmos xcore.xdet.xmdc.nsg13_lv_nmos
+ xcore.xdet.xmkn.nsg13_lv_nmos xcore.xdet.xmkp.nsg13_lv_nmos
+ xcore.xdet.xmlp.nsg13_lv_pmos xcore.xdet.xmln.nsg13_lv_pmos xcore.xdet.xmsp.nsg13_lv_pmos
+ xcore.xrep.xmt.nsg13_lv_nmos xcore.xrep.xmrf.nsg13_lv_nmos xcore.xrep.xmdc.nsg13_lv_nmos
+ xcore.xrep.xmkn.nsg13_lv_nmos xcore.xrep.xmkp.nsg13_lv_nmos
+ xcore.xpre.xmta.nsg13_lv_nmos xcore.xpre.xmsa.nsg13_lv_nmos xcore.xpre.xm1.nsg13_lv_nmos xcore.xpre.xm2.nsg13_lv_nmos
+ xcore.xpre.xm3.nsg13_lv_nmos xcore.xpre.xm4.nsg13_lv_nmos xcore.xpre.xmsp.nsg13_lv_pmos
+ xbias.xmc1.nsg13_lv_nmos xbias.xmn1.nsg13_lv_nmos xbias.xmp2.nsg13_lv_pmos xbias.xmn3.nsg13_lv_nmos
+ xbias.xmp5.nsg13_lv_pmos xbias.xmn5.nsg13_lv_nmos xbias.xmn6.nsg13_lv_nmos xbias.xmn8.nsg13_lv_nmos xbias.xmp9.nsg13_lv_pmos
  let vds = 1e3*abs(@n.xip.{$device}[vds])
  let vdsat = 1e3*abs(@n.xip.{$device}[vdss])
  let margin = vds - vdsat
  let ids = 1e6*abs(@n.xip.{$device}[ids])
  echo "$device  $&vds  $&vdsat  $&margin  $&ids"
end
.endc
.end
