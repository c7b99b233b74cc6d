* lodtrim device sweep: Vt and gm/Id of sg13_lv MOS against L

.include corner.inc
.param lch=1u
.param wch={10*lch}

vdn dn 0 0.5
vgn gn 0 0
xn dn gn 0 0 sg13_lv_nmos w={wch} l={lch}

vdp dp 0 {vsup-0.5}
vgp sp gp 0
vsp sp 0 {vsup}
xp dp gp sp sp sg13_lv_pmos w={wch} l={lch}

* SELF-BIASED INVERTER, INPUT TIED TO OUTPUT
.param ratio=2
vinv vinv 0 {vsup}
xni trip trip 0 0 sg13_lv_nmos w=4u l={lch} ng=1
xpi trip trip vinv vinv sg13_lv_pmos w={4u*ratio} l={lch} ng={2*ratio}

.control
set num_threads=1
echo "l vtn vtp gmid_n gmid_p"
foreach lval 0.13u 0.2u 0.3u 0.5u 0.8u 1u 1.5u 2u 3u 5u 10u
  alterparam lch=$lval
  reset
  * constant current threshold at 0.1 uA x W/L
  dc vgn -0.3 1.0 0.002
  let idn = -i(vdn)
  meas dc vtn when idn=1e-6
  let gmn = deriv(idn)/idn
  meas dc gmidn find gmn at=0.5
  set vtn_v = "$&vtn"
  set gmidn_v = "$&gmidn"
  dc vgp -0.3 1.0 0.002
  let idp = i(vdp)
  meas dc vtp when idp=1e-6
  let gmp = deriv(idp)/idp
  meas dc gmidp find gmp at=0.5
  echo "row $lval $vtn_v $&vtp $gmidn_v $&gmidp"
end

echo "l p_over_n trip_v current_per_um_wn"
foreach lval 0.3u 0.5u
  foreach pn 1.5 2 2.5
    alterparam lch=$lval
    alterparam ratio=$pn
    reset
    op
    let per_um = -i(vinv) / 4
    echo "trip $lval $pn $&v(trip) $&per_um"
  end
end
.endc
.end
