* trimbank: the trim bank (ttd_trim) alone at a line node between 50 ohm a side: the 1 GHz group
* delay of every trim code 0..63 (trim_c{K}.txt); post meas.trimbank prints the smallest and largest
* step between neighbouring codes, the mean step (LSB) and the range.
* The line's DC level at the node is 0.05 V, as at the channel's near end (e0, line CM 50 to 56 mV).
Vdd vdd 0 {vdd}
Vsp sp 0 dc 0.1 ac 0.5
Vsn sn 0 dc 0.1 ac -0.5
Rsp sp p 50
Rsn sn n 50
Rlp p 0 50
Rln n 0 50
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
XT p n t0 t1 t2 t3 t4 t5 vdd 0 ttd_trim
.control
* one thread a run
set num_threads=1
save vdd sp sn p n
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhs = "$&vh"
* every code k = 32 t5 + ... + t0, t5 outermost
foreach b5 0 1
 foreach b4 0 1
  foreach b3 0 1
   foreach b2 0 1
    foreach b1 0 1
     foreach b0 0 1
      alter Vt0 dc = 0
      alter Vt1 dc = 0
      alter Vt2 dc = 0
      alter Vt3 dc = 0
      alter Vt4 dc = 0
      alter Vt5 dc = 0
      if $b0 = 1
        alter Vt0 dc = $vhs
      end
      if $b1 = 1
        alter Vt1 dc = $vhs
      end
      if $b2 = 1
        alter Vt2 dc = $vhs
      end
      if $b3 = 1
        alter Vt3 dc = $vhs
      end
      if $b4 = 1
        alter Vt4 dc = $vhs
      end
      if $b5 = 1
        alter Vt5 dc = $vhs
      end
      let code = 32*$b5 + 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
      set ks = "$&code"
      ac lin 3 0.99e9 1.01e9
      let vsd = v(sp) - v(sn)
      let vd = v(p) - v(n)
      wrdata trim_c{$ks}.txt vsd vd
     end
    end
   end
  end
 end
end
.endc
.end
