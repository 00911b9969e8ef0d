.include ../cells/licq.spice
.include licq_bench.inc

xpoint vddq vdd en ph0 ph1 ph2 ph3 ph4 inp_{name} inn_{name} pq_{name} licq_point input={value}

.save v(pq_{name}) v(inp_{name}) v(inn_{name})
.csparam half={vdd/2}
.csparam stop_time={stop}
.tran 50p {stop}
.control
* The run ends 1 ns after its window has closed, from the rising edges of pq after 80 ns. A
* window that never closes runs on to the end, where the measurement reports it.
stop when time > 80e-9
run
let edges = 0
let first_edge = 0
let now = time[length(time) - 1]
let closed = 0
while closed = 0
  delete all
  stop when v(pq_{name}) < $&half
  resume
  let now = time[length(time) - 1]
  if now >= stop_time - 1e-12
    break
  end
  delete all
  stop when v(pq_{name}) > $&half
  resume
  let now = time[length(time) - 1]
  if now >= stop_time - 1e-12
    break
  end
  let edges = edges + 1
  if edges = 1
    let first_edge = now
  end
  if edges >= {edges} and now - first_edge >= {span}
    let closed = 1
  end
end
if closed = 1
  let stop_at = now + 1e-9
  delete all
  stop when time > $&stop_at
  resume
end
set wr_singlescale
set wr_vecnames
wrdata {bench}_{name}.data v(pq_{name}) v(inp_{name}) v(inn_{name})
rusage time
.endc
.end
