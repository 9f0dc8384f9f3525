* bench: row decoder selects exactly the addressed wordline
* ==============================================================================
* rowdec.sp -- row decoder selection, timing and leakage at one corner
* ==============================================================================

.include "$ROOT/cells/rowdec.sp"

.param period = 250n
.param start  = 20n
.param edge0  = {start + 1n}
.param settle = 40n

* ------------------------------------------------------------------------------
* Wordline loads
* ------------------------------------------------------------------------------
* Each line carries the gates of 16 cells, collapsed into one device at the far
* end, and 10 fF of wire split between its two ends.

.subckt wwload near far vss vdd
Cnear near vss 5f
Rwire near far 100
Cfar  far  vss 5f
Xgate vss  far vss vss sg13_lv_nmos w=6.4u l=0.18u as=1.92p ad=1.92p ps=13.4u pd=13.4u
.ends

.subckt rwload near far vss vdd
Cnear near vss 5f
Rwire near far 100
Cfar  far  vss 5f
Xgaten vss far vss vss sg13_lv_nmos w=16u  l=0.25u as=4.8p  ad=4.8p  ps=32.6u pd=32.6u
Xgatep vdd far vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.72p ad=0.72p ps=5.4u  pd=5.4u
.ends

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

Vddp vddp 0 {vdd}
Vdd  vdd  0 {vdd}
Vss  vss  0 0

* clock, rising edges cross half supply at edge0 + k*period
Vclk clk_src 0 pulse(0 {vdd} {start} 2n 2n 123n {period})
Rclk clk_src clk 2k

* Cycle k reads row k for k = 0 to 63 and writes row k - 64 for k = 64 to
* 127, and cycles 128 and 129 are idle. The address counts in binary and, like
* RE and WE, changes 40 ns (settle) after the rising edge, about the clock-to-Q
* of the input flip-flops at ss_cold.
Va0  a0_src 0 pulse(0 {vdd} {edge0 + 1*period  + settle - 1n} 2n 2n {1*period  - 2n} {2*period})
Va1  a1_src 0 pulse(0 {vdd} {edge0 + 2*period  + settle - 1n} 2n 2n {2*period  - 2n} {4*period})
Va2  a2_src 0 pulse(0 {vdd} {edge0 + 4*period  + settle - 1n} 2n 2n {4*period  - 2n} {8*period})
Va3  a3_src 0 pulse(0 {vdd} {edge0 + 8*period  + settle - 1n} 2n 2n {8*period  - 2n} {16*period})
Va4  a4_src 0 pulse(0 {vdd} {edge0 + 16*period + settle - 1n} 2n 2n {16*period - 2n} {32*period})
Va5  a5_src 0 pulse(0 {vdd} {edge0 + 32*period + settle - 1n} 2n 2n {32*period - 2n} {64*period})
Vre  re_src 0 pwl(0 0
+ {edge0 + settle - 1n}              0     {edge0 + settle + 1n}              {vdd}
+ {edge0 + 64*period + settle - 1n}  {vdd} {edge0 + 64*period + settle + 1n}  0)
Vwe  we_src 0 pwl(0 0
+ {edge0 + 64*period + settle - 1n}  0     {edge0 + 64*period + settle + 1n}  {vdd}
+ {edge0 + 128*period + settle - 1n} {vdd} {edge0 + 128*period + settle + 1n} 0)
Vsl  sleep_src 0 0
Ra0  a0_src a0 2k
Ra1  a1_src a1 2k
Ra2  a2_src a2 2k
Ra3  a3_src a3 2k
Ra4  a4_src a4 2k
Ra5  a5_src a5 2k
Rre  re_src re 2k
Rwe  we_src we 2k
Rsl  sleep_src sleep 2k

* ------------------------------------------------------------------------------
* Decoder and loads
* ------------------------------------------------------------------------------

X1 a0 a1 a2 a3 a4 a5 clk re we sleep wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11
+ wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27
+ wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43
+ wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59
+ wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29
+ rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45
+ rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61
+ rwl62 rwl63 vddp vss rowdec

Xw0   wwl0   wwlf0   vss vdd wwload
Xw1   wwl1   wwlf1   vss vdd wwload
Xw2   wwl2   wwlf2   vss vdd wwload
Xw3   wwl3   wwlf3   vss vdd wwload
Xw4   wwl4   wwlf4   vss vdd wwload
Xw5   wwl5   wwlf5   vss vdd wwload
Xw6   wwl6   wwlf6   vss vdd wwload
Xw7   wwl7   wwlf7   vss vdd wwload
Xw8   wwl8   wwlf8   vss vdd wwload
Xw9   wwl9   wwlf9   vss vdd wwload
Xw10  wwl10  wwlf10  vss vdd wwload
Xw11  wwl11  wwlf11  vss vdd wwload
Xw12  wwl12  wwlf12  vss vdd wwload
Xw13  wwl13  wwlf13  vss vdd wwload
Xw14  wwl14  wwlf14  vss vdd wwload
Xw15  wwl15  wwlf15  vss vdd wwload
Xw16  wwl16  wwlf16  vss vdd wwload
Xw17  wwl17  wwlf17  vss vdd wwload
Xw18  wwl18  wwlf18  vss vdd wwload
Xw19  wwl19  wwlf19  vss vdd wwload
Xw20  wwl20  wwlf20  vss vdd wwload
Xw21  wwl21  wwlf21  vss vdd wwload
Xw22  wwl22  wwlf22  vss vdd wwload
Xw23  wwl23  wwlf23  vss vdd wwload
Xw24  wwl24  wwlf24  vss vdd wwload
Xw25  wwl25  wwlf25  vss vdd wwload
Xw26  wwl26  wwlf26  vss vdd wwload
Xw27  wwl27  wwlf27  vss vdd wwload
Xw28  wwl28  wwlf28  vss vdd wwload
Xw29  wwl29  wwlf29  vss vdd wwload
Xw30  wwl30  wwlf30  vss vdd wwload
Xw31  wwl31  wwlf31  vss vdd wwload
Xw32  wwl32  wwlf32  vss vdd wwload
Xw33  wwl33  wwlf33  vss vdd wwload
Xw34  wwl34  wwlf34  vss vdd wwload
Xw35  wwl35  wwlf35  vss vdd wwload
Xw36  wwl36  wwlf36  vss vdd wwload
Xw37  wwl37  wwlf37  vss vdd wwload
Xw38  wwl38  wwlf38  vss vdd wwload
Xw39  wwl39  wwlf39  vss vdd wwload
Xw40  wwl40  wwlf40  vss vdd wwload
Xw41  wwl41  wwlf41  vss vdd wwload
Xw42  wwl42  wwlf42  vss vdd wwload
Xw43  wwl43  wwlf43  vss vdd wwload
Xw44  wwl44  wwlf44  vss vdd wwload
Xw45  wwl45  wwlf45  vss vdd wwload
Xw46  wwl46  wwlf46  vss vdd wwload
Xw47  wwl47  wwlf47  vss vdd wwload
Xw48  wwl48  wwlf48  vss vdd wwload
Xw49  wwl49  wwlf49  vss vdd wwload
Xw50  wwl50  wwlf50  vss vdd wwload
Xw51  wwl51  wwlf51  vss vdd wwload
Xw52  wwl52  wwlf52  vss vdd wwload
Xw53  wwl53  wwlf53  vss vdd wwload
Xw54  wwl54  wwlf54  vss vdd wwload
Xw55  wwl55  wwlf55  vss vdd wwload
Xw56  wwl56  wwlf56  vss vdd wwload
Xw57  wwl57  wwlf57  vss vdd wwload
Xw58  wwl58  wwlf58  vss vdd wwload
Xw59  wwl59  wwlf59  vss vdd wwload
Xw60  wwl60  wwlf60  vss vdd wwload
Xw61  wwl61  wwlf61  vss vdd wwload
Xw62  wwl62  wwlf62  vss vdd wwload
Xw63  wwl63  wwlf63  vss vdd wwload
Xr0   rwl0   rwlf0   vss vdd rwload
Xr1   rwl1   rwlf1   vss vdd rwload
Xr2   rwl2   rwlf2   vss vdd rwload
Xr3   rwl3   rwlf3   vss vdd rwload
Xr4   rwl4   rwlf4   vss vdd rwload
Xr5   rwl5   rwlf5   vss vdd rwload
Xr6   rwl6   rwlf6   vss vdd rwload
Xr7   rwl7   rwlf7   vss vdd rwload
Xr8   rwl8   rwlf8   vss vdd rwload
Xr9   rwl9   rwlf9   vss vdd rwload
Xr10  rwl10  rwlf10  vss vdd rwload
Xr11  rwl11  rwlf11  vss vdd rwload
Xr12  rwl12  rwlf12  vss vdd rwload
Xr13  rwl13  rwlf13  vss vdd rwload
Xr14  rwl14  rwlf14  vss vdd rwload
Xr15  rwl15  rwlf15  vss vdd rwload
Xr16  rwl16  rwlf16  vss vdd rwload
Xr17  rwl17  rwlf17  vss vdd rwload
Xr18  rwl18  rwlf18  vss vdd rwload
Xr19  rwl19  rwlf19  vss vdd rwload
Xr20  rwl20  rwlf20  vss vdd rwload
Xr21  rwl21  rwlf21  vss vdd rwload
Xr22  rwl22  rwlf22  vss vdd rwload
Xr23  rwl23  rwlf23  vss vdd rwload
Xr24  rwl24  rwlf24  vss vdd rwload
Xr25  rwl25  rwlf25  vss vdd rwload
Xr26  rwl26  rwlf26  vss vdd rwload
Xr27  rwl27  rwlf27  vss vdd rwload
Xr28  rwl28  rwlf28  vss vdd rwload
Xr29  rwl29  rwlf29  vss vdd rwload
Xr30  rwl30  rwlf30  vss vdd rwload
Xr31  rwl31  rwlf31  vss vdd rwload
Xr32  rwl32  rwlf32  vss vdd rwload
Xr33  rwl33  rwlf33  vss vdd rwload
Xr34  rwl34  rwlf34  vss vdd rwload
Xr35  rwl35  rwlf35  vss vdd rwload
Xr36  rwl36  rwlf36  vss vdd rwload
Xr37  rwl37  rwlf37  vss vdd rwload
Xr38  rwl38  rwlf38  vss vdd rwload
Xr39  rwl39  rwlf39  vss vdd rwload
Xr40  rwl40  rwlf40  vss vdd rwload
Xr41  rwl41  rwlf41  vss vdd rwload
Xr42  rwl42  rwlf42  vss vdd rwload
Xr43  rwl43  rwlf43  vss vdd rwload
Xr44  rwl44  rwlf44  vss vdd rwload
Xr45  rwl45  rwlf45  vss vdd rwload
Xr46  rwl46  rwlf46  vss vdd rwload
Xr47  rwl47  rwlf47  vss vdd rwload
Xr48  rwl48  rwlf48  vss vdd rwload
Xr49  rwl49  rwlf49  vss vdd rwload
Xr50  rwl50  rwlf50  vss vdd rwload
Xr51  rwl51  rwlf51  vss vdd rwload
Xr52  rwl52  rwlf52  vss vdd rwload
Xr53  rwl53  rwlf53  vss vdd rwload
Xr54  rwl54  rwlf54  vss vdd rwload
Xr55  rwl55  rwlf55  vss vdd rwload
Xr56  rwl56  rwlf56  vss vdd rwload
Xr57  rwl57  rwlf57  vss vdd rwload
Xr58  rwl58  rwlf58  vss vdd rwload
Xr59  rwl59  rwlf59  vss vdd rwload
Xr60  rwl60  rwlf60  vss vdd rwload
Xr61  rwl61  rwlf61  vss vdd rwload
Xr62  rwl62  rwlf62  vss vdd rwload
Xr63  rwl63  rwlf63  vss vdd rwload

.tran 1n {edge0 + 130*period + 5n} 0 25n

.csparam supply = {vdd}
.csparam edge   = {edge0}
.csparam per    = {period}

.control
set num_threads=1

* no transient operating point
* It does not hold the .ic values, so a cell or flip-flop can start flipped.
* An operating point that fails must stop the run instead.
optran 1 1 1 0 10u 0
run
rusage all

* A cycle runs from 20 ns after its rising edge, when the last line is low,
* to 20 ns after the next.
let half   = supply/2
let low    = 0.2*supply
let high   = 0.9*supply
let fallen = 0.1*supply
let margin = 20n

* lines above 20 % of the supply at each instant
let above = 0*time
let row = 0
while row lt 64
  let above = above + (v(rwl$&row) gt low) + (v(wwl$&row) gt low)
  let row = row + 1
end

* one cycle at a time, the addressed line high and no other line above 20 %
let wrong = 0
let rise_worst = 0
let fall_worst = 0
let k = 0
while k le 129
  let ta = edge + k*per + margin
  let tb = ta + per
  let window = (time ge ta) * (time lt tb)
  if k lt 128
    let row = k - 64*floor(k/64)
    if k lt 64
      let line = v(rwl$&row)
    else
      let line = v(wwl$&row)
    end
    let own  = (line gt low)
    let bad  = (vecmax((above - own)*window) gt 0) + (vecmax(line*window) lt high)
    let tclk = -1
    let tup  = -1
    let tnext = -1
    let tdown = -1
    let fall_from = ta + 60n
    let rise_from = tb - margin - 10n
    meas tran tclk when v(clk)=$&half fall=1 from=$&fall_from to=$&tb
    if k lt 64
      meas tran tup   when v(rwlf$&row)=$&half rise=1 from=$&fall_from to=$&tb
      meas tran tdown when v(rwlf$&row)=$&fallen fall=1 from=$&rise_from to=$&tb
    else
      meas tran tup   when v(wwlf$&row)=$&half rise=1 from=$&fall_from to=$&tb
      meas tran tdown when v(wwlf$&row)=$&fallen fall=1 from=$&rise_from to=$&tb
    end
    meas tran tnext when v(clk)=$&half rise=1 from=$&rise_from to=$&tb
    if (tclk lt 0) or (tup lt 0) or (tnext lt 0) or (tdown lt 0)
      let bad = bad + 1
    else
      let rise_worst = max(rise_worst, tup - tclk)
      let fall_worst = max(fall_worst, tdown - tnext)
    end
  else
    let row = -1
    let bad = vecmax(above*window) gt 0
  end
  if bad gt 0
    echo "wrong lines in cycle $&k, row $&row"
    let wrong = wrong + 1
  end
  let k = k + 1
end

* worst excursion of any line outside its own cycle
let worst = 0
let row = 0
while row lt 64
  let ta = edge + row*per + margin
  let own = (time ge ta) * (time lt ta + per)
  let worst = max(worst, vecmax(v(rwl$&row)*(1 - own)))
  let ta = edge + (row + 64)*per + margin
  let own = (time ge ta) * (time lt ta + per)
  let worst = max(worst, vecmax(v(wwl$&row)*(1 - own)))
  let row = row + 1
end

* periphery rail late in the second idle cycle, CLK low and address settled
let idle_from = edge + 129*per + 180n
let idle_to   = edge + 129*per + 240n
meas tran idd_avg avg i(Vddp) from=$&idle_from to=$&idle_to

* read of row 32, every address bit flipped, rising edge to the next
let read_from = edge + 32*per
let read_to   = edge + 33*per + 8n
meas tran read_charge integ i(Vddp) from=$&read_from to=$&read_to

let wrong_lines   = wrong
let wl_rise_ns    = 1e9*rise_worst
let wl_fall_ns    = 1e9*fall_worst
let glitch_mv     = 1000*worst
let idd_static_na = -1e9*idd_avg
let energy_pj     = -1e12*read_charge*supply
print wrong_lines
print wl_rise_ns
print wl_fall_ns
print glitch_mv
print idd_static_na
print energy_pj
quit
.endc

.end
