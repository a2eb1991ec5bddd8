* tia_ac: transimpedance bandwidth with the 2 pF photodiode, normal mode, code 64
.include ../ip/ermtrimtia.spice
.include top_normal.spice

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vrefsrc vref_src 0 1.0
rrefsrc vref_src vref 200
ibias vdd ibias 5u

* PHOTODIODE, 2 PF, CATHODE AT VDD
iph vdd in dc 0 ac 1
cpd in vdd 2p

xdut vdd 0 in out vref ibias top_normal
cload out 0 1p

.control
let bw_worst = 1e12
foreach current 0 15e-6
  alter iph dc = $current
  ac dec 40 1k 100meg
  let tz = mag(v(out))
  let tz_db = db(tz)
  let flat_db = tz_db[0] - 3
  meas ac bandwidth when tz_db=flat_db fall=1
  wrdata tia_ac_response_$current tz
  echo photocurrent $current
  print bandwidth
  if bandwidth < const.bw_worst
    let const.bw_worst = bandwidth
  end
end
setplot const
let bw_mhz = bw_worst/1e6
print bw_mhz
.endc
.end
