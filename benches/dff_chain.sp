dff_chain: rx_dff shift registers and parallel capture of the 1:8 deserialiser, PRBS7 at 2 Gb/s
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* The deserialiser has its own source, so that its current is printed alone.
Vdeser vdeser 0 {vdd}
Vbench vbench 0 {vdd}

* CLOCKS
* True and complement come from sources of their own, each through a kit buffer as
* strong as the delay cell's output, so that they cross together.
Vck cksrc 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
Vckb ckbsrc 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n)
Rck cksrc ckin 200
Rckb ckbsrc ckbin 200
Xck ckr ckin vbench 0 sg13g2_buf_4
Xckb ckrb ckbin vbench 0 sg13g2_buf_4

* DIVIDER RESET
Vrst rstsrc 0 pwl(0 {vdd} 4n {vdd} 4.04n 0)
Rrst rstsrc rst_rx 1k

* DATA
* PRBS7 (x^7 + x^6 + 1), the 240 bits that follow the all-ones seed, at 2 Gb/s. Bit n
* changes at 0.25 + 0.5n ns, so that the clock's rising edges sit in the middle of the
* even bits and its falling edges in the middle of the odd ones.
Vd dsrc 0 pwl(0 0 3.25n 0 3.29n {vdd} 3.75n {vdd} 3.79n 0 6.25n 0 6.29n {vdd} 7.25n {vdd} 7.29n 0
+ 9.25n 0 9.29n {vdd} 9.75n {vdd} 9.79n 0 10.25n 0 10.29n {vdd} 10.75n {vdd} 10.79n 0
+ 12.25n 0 12.29n {vdd} 14.25n {vdd} 14.29n 0 15.25n 0 15.29n {vdd} 15.75n {vdd} 15.79n 0
+ 17.25n 0 17.29n {vdd} 17.75n {vdd} 17.79n 0 18.25n 0 18.29n {vdd} 19.25n {vdd} 19.29n 0
+ 20.25n 0 20.29n {vdd} 21.75n {vdd} 21.79n 0 22.25n 0 22.29n {vdd} 22.75n {vdd} 22.79n 0
+ 23.25n 0 23.29n {vdd} 23.75n {vdd} 23.79n 0 24.75n 0 24.79n {vdd} 27.25n {vdd} 27.29n 0
+ 27.75n 0 27.79n {vdd} 28.25n {vdd} 28.29n 0 30.25n 0 30.29n {vdd} 31.75n {vdd} 31.79n 0
+ 33.25n 0 33.29n {vdd} 33.75n {vdd} 33.79n 0 34.75n 0 34.79n {vdd} 35.25n {vdd} 35.29n 0
+ 36.25n 0 36.29n {vdd} 37.25n {vdd} 37.29n 0 37.75n 0 37.79n {vdd} 38.75n {vdd} 38.79n 0
+ 39.25n 0 39.29n {vdd} 39.75n {vdd} 39.79n 0 40.25n 0 40.29n {vdd} 41.25n {vdd} 41.29n 0
+ 41.75n 0 41.79n {vdd} 43.75n {vdd} 43.79n 0 44.25n 0 44.29n {vdd} 45.25n {vdd} 45.29n 0
+ 46.75n 0 46.79n {vdd} 47.75n {vdd} 47.79n 0 48.25n 0 48.29n {vdd} 48.75n {vdd} 48.79n 0
+ 49.75n 0 49.79n {vdd} 50.25n {vdd} 50.29n 0 50.75n 0 50.79n {vdd} 52.25n {vdd} 52.29n 0
+ 52.75n 0 52.79n {vdd} 54.25n {vdd} 54.29n 0 55.25n 0 55.29n {vdd} 56.25n {vdd} 56.29n 0
+ 57.25n 0 57.29n {vdd} 57.75n {vdd} 57.79n 0 58.25n 0 58.29n {vdd} 58.75n {vdd} 58.79n 0
+ 59.25n 0 59.29n {vdd} 59.75n {vdd} 59.79n 0 60.25n 0 60.29n {vdd} 63.75n {vdd} 63.79n 0
+ 66.75n 0 66.79n {vdd} 67.25n {vdd} 67.29n 0 69.75n 0 69.79n {vdd} 70.75n {vdd} 70.79n 0
+ 72.75n 0 72.79n {vdd} 73.25n {vdd} 73.29n 0 73.75n 0 73.79n {vdd} 74.25n {vdd} 74.29n 0
+ 75.75n 0 75.79n {vdd} 77.75n {vdd} 77.79n 0 78.75n 0 78.79n {vdd} 79.25n {vdd} 79.29n 0
+ 80.75n 0 80.79n {vdd} 81.25n {vdd} 81.29n 0 81.75n 0 81.79n {vdd} 82.75n {vdd} 82.79n 0
+ 83.75n 0 83.79n {vdd} 85.25n {vdd} 85.29n 0 85.75n 0 85.79n {vdd} 86.25n {vdd} 86.29n 0
+ 86.75n 0 86.79n {vdd} 87.25n {vdd} 87.29n 0 88.25n 0 88.29n {vdd} 90.75n {vdd} 90.79n 0
+ 91.25n 0 91.29n {vdd} 91.75n {vdd} 91.79n 0 93.75n 0 93.79n {vdd} 95.25n {vdd} 95.29n 0
+ 96.75n 0 96.79n {vdd} 97.25n {vdd} 97.29n 0 98.25n 0 98.29n {vdd} 98.75n {vdd} 98.79n 0
+ 99.75n 0 99.79n {vdd} 100.75n {vdd} 100.79n 0 101.25n 0 101.29n {vdd} 102.25n {vdd} 102.29n 0
+ 102.75n 0 102.79n {vdd} 103.25n {vdd} 103.29n 0 103.75n 0 103.79n {vdd} 104.75n {vdd} 104.79n 0
+ 105.25n 0 105.29n {vdd} 107.25n {vdd} 107.29n 0 107.75n 0 107.79n {vdd} 108.75n {vdd} 108.79n 0
+ 110.25n 0 110.29n {vdd} 111.25n {vdd} 111.29n 0 111.75n 0 111.79n {vdd} 112.25n {vdd} 112.29n 0
+ 113.25n 0 113.29n {vdd} 113.75n {vdd} 113.79n 0 114.25n 0 114.29n {vdd} 115.75n {vdd} 115.79n 0
+ 116.25n 0 116.29n {vdd} 117.75n {vdd} 117.79n 0 118.75n 0 118.79n {vdd} 119.75n {vdd} 119.79n 0)
Rd dsrc din 200
Xd dat din vbench 0 sg13g2_buf_4

* RETIMING, AS IN THE LANE
Cw_dat dat 0 10f ; delay cell to both flops, about 60 um
Cw_ckr ckr 0 20f ; clock to flop and eight shift-register stages
Cw_ckrb ckrb 0 10f ; clock to flop and divider
xfe dat ckr qe qeb vdeser 0 rx_flop
xfo dat ckrb qo qob vdeser 0 rx_flop

* DESERIALISER, AS IN THE LANE
xdv2 ckrb rst_rx ck500r ck500rb vdeser 0 clk_div2
xdv4 ck500r rst_rx ck250i ck250ib vdeser 0 clk_div2
xdv8 ck250i rst_rx ck125r ck125rb vdeser 0 clk_div2
xbw ck250r ck250i vdeser 0 sg13g2_buf_4
Cw_ck250 ck250r 0 8f ; capture spine of eight flops
xse0 qe ckr se0 vdeser 0 rx_dff
xse1 se0 ckr se1 vdeser 0 rx_dff
xse2 se1 ckr se2 vdeser 0 rx_dff
xse3 se2 ckr se3 vdeser 0 rx_dff
xso0 qo ckr so0 vdeser 0 rx_dff
xso1 so0 ckr so1 vdeser 0 rx_dff
xso2 so1 ckr so2 vdeser 0 rx_dff
xso3 so2 ckr so3 vdeser 0 rx_dff
xw0 se3 ck250r w0 vdeser 0 rx_dff
xw1 so3 ck250r w1 vdeser 0 rx_dff
xw2 se2 ck250r w2 vdeser 0 rx_dff
xw3 so2 ck250r w3 vdeser 0 rx_dff
xw4 se1 ck250r w4 vdeser 0 rx_dff
xw5 so1 ck250r w5 vdeser 0 rx_dff
xw6 se0 ck250r w6 vdeser 0 rx_dff
xw7 so0 ck250r w7 vdeser 0 rx_dff

* WORD LOADS
* Each word bit drives the input of a gearbox flop, modelled as a kit inverter.
xl0 l0 w0 vbench 0 sg13g2_inv_1
xl1 l1 w1 vbench 0 sg13g2_inv_1
xl2 l2 w2 vbench 0 sg13g2_inv_1
xl3 l3 w3 vbench 0 sg13g2_inv_1
xl4 l4 w4 vbench 0 sg13g2_inv_1
xl5 l5 w5 vbench 0 sg13g2_inv_1
xl6 l6 w6 vbench 0 sg13g2_inv_1
xl7 l7 w7 vbench 0 sg13g2_inv_1
Cw_w0 w0 0 3f ; estimated wire to the gearbox
Cw_w1 w1 0 3f ; estimated wire to the gearbox
Cw_w2 w2 0 3f ; estimated wire to the gearbox
Cw_w3 w3 0 3f ; estimated wire to the gearbox
Cw_w4 w4 0 3f ; estimated wire to the gearbox
Cw_w5 w5 0 3f ; estimated wire to the gearbox
Cw_w6 w6 0 3f ; estimated wire to the gearbox
Cw_w7 w7 0 3f ; estimated wire to the gearbox

.control
tran 2p 110n 0 20p
let stop = 110n
let vsup = v(vdeser)[0]
let vmid = 0.5*vsup

* DESERIALISER SUPPLY
meas tran deser_current avg i(vdeser) from=20n to=100n > /dev/null
let deser_supply_ua = -1e6*deser_current

* WORDS
* Each word is read half a word after its capture edge, oldest bit first. Every capture
* edge from 12 ns on is expected, and a word that never comes counts as eight errors.
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0
+ 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
+ 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0
+ 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0
+ 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0
+ 0 1 1 0
let expected_words = 23
let got = vector(8*expected_words)
let words = 0
let after = 12n
let searching = 1
while searching
  * A rising edge after the last one needs a low sample and then a high one, checked
  * before the edge is measured, so that a clock that stops ends the loop.
  let low = (time gt after)*(v(ck250r) lt vmid)
  let first_low = vecmin(time + (1 - low))
  let high = (time gt first_low)*(v(ck250r) gt vmid)
  let first_high = vecmin(time + (1 - high))
  let edge = 1
  if first_high lt stop
    meas tran edge when v(ck250r)=$&vmid rise=1 td=$&after > /dev/null
  end
  let read = edge + 2n
  if (read gt stop - 0.1n) or (words ge expected_words)
    let searching = 0
  else
    let bit = 8*words
    foreach word w0 w1 w2 w3 w4 w5 w6 w7
      meas tran level find v($word) at=$&read > /dev/null
      let got[bit] = level gt vmid
      let bit = bit + 1
    end
    let words = words + 1
    let after = edge + 1n
  end
end

* ALIGNMENT WITH FEWEST ERRORS
* The latency in bits is searched over the whole sent stream. Missing words count in full.
let bits = 8*expected_words
let spare = length(sent) - bits
let dff_errors = bits
let latency = -1
if words gt 0
  let compared = 8*words
  let k = 0
  while k le spare
    let diff = abs(got[0,compared - 1] - sent[k,k + compared - 1])
    let count = mean(diff)*compared + bits - compared
    if count lt dff_errors - 0.5
      let dff_errors = count
      let latency = k
    end
    let k = k + 1
  end
end

echo dff_errors = $&dff_errors
echo bits = $&bits
echo words = $&words
echo latency_bits = $&latency
echo deser_supply_ua = $&deser_supply_ua
.endc
.end
