keystats_cells: DC reset levels of many pixel cells, each its own mismatch draw

.include $ROOT/benches/lib/parts.spice

vdd vdd 0 {vdd}
xiref vdd iref iref_source
xbias vdd 0 iref vbsf vbamp vbn vcn bias_bank
xpr vp 0 photoreceptor

* reset closed and select open, as for an idle pair
vrst rst_drive 0 {vddd}
rrst rst_drive rst 1k
vsel sel_drive 0 0
rsel sel_drive sel 1k

* The open selects leave the column without a DC path of its own, which can stall the operating
* point at a cold corner. 1 Gohm gives it one and loads no cell.
rcol_hold col 0 1g

@CELLS@

.control
set num_threads=1
save vdd vbn vcn @SAVED@
op
let supply_mv = v(vdd)*1000
let vbn_mv = v(vbn)*1000
let vcn_mv = v(vcn)*1000
echo "supply_mv = $&supply_mv"
echo "vbn_mv = $&vbn_mv"
echo "vcn_mv = $&vcn_mv"
let count = @COUNT@
let index = 0
while index < count
  set cell = xcell$&index
  let tmp = v({$cell}.vo)*1000
  echo "level $&index $&tmp"
  let index = index + 1
end
.endc
.end
