load of one unselected row on the columns that it shares, integration nodes at the top and bottom
.include ../cells/sbdi_row.spice
.include detectors.inc
.param vdet_bias=0.42 photocurrent=5n

Vdd vdd 0 {vdd}
Vdetsrc vdet_src 0 {vdet_bias}
Rdet vdet_src vdet 500
Vcom com 0 {vdet_bias}
Ibias ibias 0 20n
Vclr clr_b 0 {vdd}
Vsel sel 0 0
Vdyrst dyrst 0 0
Vrst rst_b 0 0

Xrow vdd 0 ibias vdet det0 det1 det2 det3 det4 det5 det6 det7
+ col0 col1 col2 col3 col4 col5 col6 col7 rst_b sel dyrst clr_b sbdi_row
Xd0 det0 com detector iph={photocurrent}
Xd1 det1 com detector iph={photocurrent}
Xd2 det2 com detector iph={photocurrent}
Xd3 det3 com detector iph={photocurrent}
Xd4 det4 com detector iph={photocurrent}
Xd5 det5 com detector iph={photocurrent}
Xd6 det6 com detector iph={photocurrent}
Xd7 det7 com detector iph={photocurrent}

* the columns, driven by one source through an ammeter each
* a ramp of 1 V/us, at 0 V at 0.5 us, gives the capacitance, and the dc sweeps take its dc value
Vcol column 0 dc 0 PWL(0 -0.1 0.4u -0.1 2.1u 1.6)
Vmeter0 column col0 0
Vmeter1 column col1 0
Vmeter2 column col2 0
Vmeter3 column col3 0
Vmeter4 column col4 0
Vmeter5 column col5 0
Vmeter6 column col6 0
Vmeter7 column col7 0

.include idle_latch.inc

.control
set wr_vecnames
set wr_singlescale
op
echo "op_tail = $&v(xrow.tail)"
echo "op_mirror = $&v(xrow.mirror)"
echo "op_out = $&v(xrow.xpix0.out)"
echo "op_det = $&v(det0)"
set supply = $&v(vdd)

* integration nodes held at the top by the reset, then integrated to the bottom
foreach pass 0 1
  set state = top
  if $pass = 1
    set state = bottom
    alter Vrst dc=$supply
  end

  dc Vcol 0 1.5 0.05
  let node = v(xrow.xpix0.int)[0]
  echo "int_$state = $&node"
  let n = 0
  while n < 8
    let current{$&n} = -i(Vmeter{$&n})
    let n = n + 1
  end
  let level = v(column)
  set sweep = $curplot

  tran 10n 2.05u
  linearize
  let n = 0
  while n < 8
    let capacitance{$&n} = vector(31)
    let k = 0
    while k < 31
      let capacitance{$&n}[k] = i(Vmeter{$&n})[50 + 5 * k] / 1e6
      let k = k + 1
    end
    let n = n + 1
  end
  set ramp = $curplot

  setplot new
  let level = {$sweep}.level
  let n = 0
  while n < 8
    let current{$&n} = {$sweep}.current{$&n}
    let capacitance{$&n} = {$ramp}.capacitance{$&n}
    let n = n + 1
  end
  wrdata column_load_{$state}.txt current0 current1 current2 current3 current4 current5 current6 current7
+ capacitance0 capacitance1 capacitance2 capacitance3 capacitance4 capacitance5 capacitance6 capacitance7
end
.endc
.end
