* startup_supply_run: control part of the startup_supply decks (an include, not a deck)
* su_part 1: ramps of 1 us..10 ms to 1.62 and 1.98 V; 2: brown-outs from 1.8 V to 1.2, 1.0, 0 V, held 2, 20, 200 us;
* 3: ramps of 1 ms and 10 ms over the mismatch seeds sr_s1..sr_s4
* pass: settled within 50 us of the supply's last edge (the start-up row names only the 10 us ramp)
.control
set num_threads=1
let part = $su_part
let vexp = 0
let t162 = 0
let aft = 0
let pk = 0
let dip = 0
let rk = 0
let ok = 0
let tm = 0
let tset = 0
let pkb = 0
let ts = 0
let te = 0
* (set here, before any analysis: a vector first made after one lies in that analysis's plot and is not seen from the next)
let trv = 0
let tlv = 0
let nbad = 0
let nrun = 0
let worst = -1e3
echo "kit temp $su_temp C"
if part eq 1
  echo "vdd tramp | vexp t162_us tset_us after_us peak_V ok"
  foreach vv 1.62 1.98
    foreach tr 1u 10u 100u 1m 10m
      alterparam vdd=$vv
      alterparam tramp=$tr
      reset
      save v(vref) v(vsrc) v(xdut.xvref.xstart.qk)
      option temp=$su_temp
      op
      let vexp = v(vref)
      let trv = $tr
      let ts = trv + 100u
      let tm = 0.1u
      if trv gt 50u
        let tm = trv/500
      end
      tran 0.1u $&ts 0 $&tm
      let below = v(vsrc) lt 1.619
      let t162 = vecmax(time*below)*1e6
      let outside = abs(v(vref) - vexp) gt (1m*vexp)
      let tset = vecmax(time*outside)*1e6
      let aft = tset - trv*1e6
      let pk = vecmax(v(vref))
      let te = ts - 5u - 5*tm
      meas tran vend avg v(vref) from=$&te to=$&ts
      let ok = (vexp gt 0.94) & (vexp lt 1.06) & (abs(vend - vexp) lt 1m*vexp)
      let nrun = nrun + 1
      let nbad = nbad + (1 - ok) + (aft gt 50)
      if aft gt worst
        let worst = aft
      end
      echo "$vv $tr | $&vexp $&t162 $&tset $&aft $&pk $&ok"
    end
  end
end
if part eq 2
  echo "vbo tlow | vexp t162_us tset_us after_us peak_V dip_V peak_bo_V rekick ok"
  foreach vb 1.2 1.0 0
    foreach tl 2u 20u 200u
      alterparam vdd=1.8
      alterparam tramp=10u
      alterparam tbo=100u
      alterparam vbo=$vb
      alterparam tlow=$tl
      reset
      save v(vref) v(vsrc) v(xdut.xvref.xstart.qk)
      option temp=$su_temp
      op
      let vexp = v(vref)
      let tlv = $tl
      let ts = 100u + 20u + tlv + 100u
      tran 0.1u $&ts 0 0.2u
      let below = v(vsrc) lt 1.619
      let t162 = vecmax(time*below)*1e6
      let outside = abs(v(vref) - vexp) gt (1m*vexp)
      let tset = vecmax(time*outside)*1e6
      let aft = tset - (120 + tlv*1e6)
      let pk = vecmax(v(vref))
      let dip = vecmin(v(vref) + 10*(time lt 100u))
      let pkb = vecmax(v(vref)*(time ge 100u))
      let rk = vecmax((v(xdut.xvref.xstart.qk) gt v(vsrc)/2)*(time gt 100u))
      let te = ts - 5u
      meas tran vend avg v(vref) from=$&te to=$&ts
      let ok = (vexp gt 0.94) & (vexp lt 1.06) & (abs(vend - vexp) lt 1m*vexp)
      let nrun = nrun + 1
      let nbad = nbad + (1 - ok) + (aft gt 50)
      if aft gt worst
        let worst = aft
      end
      echo "$vb $tl | $&vexp $&t162 $&tset $&aft $&pk $&dip $&pkb $&rk $&ok"
    end
  end
end
if part eq 3
  echo "seed vdd tramp | vexp t162_us tset_us after_us peak_V vend_V ok"
  foreach sd $sr_s1 $sr_s2 $sr_s3 $sr_s4
    foreach vv 1.62 1.98
      foreach tr 1m 10m
        alterparam vdd=$vv
        alterparam tramp=$tr
        setseed $sd
        reset
        save v(vref) v(vsrc)
        option temp=$su_temp
        op
        let vexp = v(vref)
        let trv = $tr
        let ts = trv + 100u
        let tm = trv/500
        tran 0.1u $&ts 0 $&tm
        let below = v(vsrc) lt 1.619
        let t162 = vecmax(time*below)*1e6
        let outside = abs(v(vref) - vexp) gt (1m*vexp)
        let tset = vecmax(time*outside)*1e6
        let aft = tset - trv*1e6
        let pk = vecmax(v(vref))
        let te = ts - 5u - 5*tm
        meas tran vend avg v(vref) from=$&te to=$&ts
        let ok = (vexp gt 0.94) & (vexp lt 1.06) & (abs(vend - vexp) lt 1m*vexp)
        let nrun = nrun + 1
        let nbad = nbad + (1 - ok) + (aft gt 50)
        if aft gt worst
          let worst = aft
        end
        echo "$sd $vv $tr | $&vexp $&t162 $&tset $&aft $&pk $&vend $&ok"
      end
    end
  end
end
echo "runs $&nrun; stalled, or settled more than 50 us after the supply's last edge: $&nbad; latest settling $&worst us after it"
.endc
