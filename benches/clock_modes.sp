* clock modes: pump5v_clock driving pump5v_core through a change of mode
.option klu
.include @models
.temp @temp
.include @cells
.include @header

* block load behind the output sense: 20 pF, the tank to VDD, the divider and the sink
CLOAD vload 0 20p
CTANK vload vdd 40p
RDIV vload 0 5meg
BSINK vload 0 I = 20u * min(1, max(v(vload), 0) / 0.2)

* @circuit

.control
set num_threads=1
* @save
tran 1n @stop 0
set wr_singlescale
set wr_vecnames
option numdgt=7
* @wrdata
.endc
.end
