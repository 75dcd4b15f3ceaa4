ddta TA transconductance at vcm against its PTAT bias current (named by its 27 C value)
.param ib_ta_nom=4.4n ib_dda_nom=15n

* supply and ideal references for the block alone
vsupply vdd 0 dc {vdd}
vcm vcm 0 dc {vdd/2}
bib_ta ib_ta 0 i=ib_ta_nom*(temper+273.15)/300.15*(1-exp(-max(v(ib_ta),0)/20m))
bib_dda ib_dda 0 i=ib_dda_nom*(temper+273.15)/300.15*(1-exp(-max(v(ib_dda),0)/20m))

* TA input against vcm, output held at vcm so the source current is the TA's
vdrive ta_in vcm dc 0 ac 1
vout ota vcm dc 0

* the DDA part closed as a follower at vcm
xdut vcm vcm w w w ta_in ota ib_dda ib_ta vcm vdd 0 bp bm ta_src_p ta_src_n vcm ddta
cbp bp 0 100f
cbm bm 0 100f

.options gmin=1e-15

.control
save all @m.xdut.xtail_p.msky130_fd_pr__pfet_01v8_lvt[id]
set sweep = ( 1n 2n 4.4n 8n 15n 30n 60n )
foreach ib $sweep
  alterparam ib_ta_nom = $ib
  reset
  op
  let v_ib_ta_mv = v(ib_ta)*1e3
  let tail_na = abs(@m.xdut.xtail_p.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
  let vsd_tail_mv = (v(vdd) - v(ta_src_p))*1e3
  let vsb_pair_mv = (v(ta_src_p) - v(ta_in))*1e3
  let vgate_mv = v(xdut.ta_vgate)*1e3
  print v_ib_ta_mv tail_na vsd_tail_mv vsb_pair_mv vgate_mv
  ac lin 1 100 100
  let ib_na = $ib*1e9
  let g_ns = abs(i(vout))*1e9
  let g_per_na = g_ns/ib_na
  print ib_na g_ns g_per_na
end
.endc
.end
