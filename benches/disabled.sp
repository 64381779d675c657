Gavot disabled output: loss of an element signal into out with en low

.param gain8=0 code=16
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/gavot.sp
.include $ROOT/benches/seq_held.sp
xdut inp out vmid iref en g8 trim4 trim3 trim2 trim1 trim0 vccd clk rst_n vdd 0 gavot
ven en_s 0 dc 0
vin in_s 0 dc {vdd/2}

* the element's signal as its Norton source, beside the fixture's element
iel vmid out dc 0 ac 1

* the fixture's element alone, driven by the same source
iel_alone 0 alone dc 0 ac 1
rel_alone alone 0 1k
cel_alone alone 0 20p

.control
set num_threads=1

* the sequencer held at its OFF levels
alterparam seq_on=0
reset

* gain 2, then gain 8, each against the element alone over the band
* Values from meas are lost at the next analysis, so they are carried across with set.
ac lin 61 2meg 8meg
let loss = db(v(alone)) - db(v(out) - v(vmid))
meas ac loss_g2 max loss
set loss_g2_db = "$&loss_g2"
alterparam gain8=1
alterparam seq_on=0
reset
ac lin 61 2meg 8meg
let loss = db(v(alone)) - db(v(out) - v(vmid))
meas ac loss_g8 max loss
set loss_g8_db = "$&loss_g8"

* the worst of both gains
let loss_db = $loss_g2_db gt $loss_g8_db ? $loss_g2_db : $loss_g8_db
echo "loss_g2_db = $loss_g2_db"
echo "loss_g8_db = $loss_g8_db"
echo "loss_db = $&loss_db"
.endc
.end
