* GALOP ring of the issue-14 stage (cross-check of the chain bench's range, galop/crosscheck_full.py):
* {{ n }} pseudo-differential stages (cells/pd_stage/pd_stage.sp.j2) closed with ONE inversion, the pair of the
* last stage crossed into the first (a0 = on{{ n - 1 }}, ab0 = op{{ n - 1 }}): each stage is a non-inverting pair, so the
* crossed pair makes the one inversion and the ring runs at period = 2 x {{ n }} stage delays (the line's ring closes
* the same way over 32 stages). The bias DAC (cells/pd_bias), the code bits, the window gates (mask = vdd) and
* their 3 fF edge loads are the chain bench's (cells/pd_stage/tb_chain.sp.j2); each stage's late input is
* opx of the stage two ahead, wrapped round the ring, so every opx carries one late load as in the line.
* code bits {{ bits }}, corner {{ corner }}, {{ temp }} C. Ideal sources live here in the bench only.
{{ libs }}
.temp {{ temp }}
.option method=gear reltol=1e-3 rshunt=1e12
* autostop: the transient ends once every .meas below has its value (tstop is a bound only)
.option autostop
{{ stage }}
{{ bias }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VEN en 0 {{ vdd }}
VENB enb 0 0
{%- for i in range(6) %}
VCB{{ i }} cb{{ i }} 0 {{ vdd * (1 - bits[i]) }}
{%- endfor %}
XB vdd vss en enb cb0 cb1 cb2 cb3 cb4 cb5 vbn vbp {{ bias_name }}
VK0 k0 0 {{ vdd * bits[6] }}
VK1 k1 0 {{ vdd * bits[7] }}
VKB0 kb0 0 {{ vdd * (1 - bits[6]) }}
VKB1 kb1 0 {{ vdd * (1 - bits[7]) }}
{%- for k in range(n) %}
XS{{ k }} {% if k == 0 %}on{{ n - 1 }} op{{ n - 1 }}{% else %}op{{ k - 1 }} on{{ k - 1 }}{% endif %} on{{ k }} op{{ k }} vdd vss vbn vbp k0 k1 kb0 kb1 vdd opx{{ (k + 2) % n }} opx{{ k }} edge{{ k }} {{ stage_name }}
CE{{ k }} edge{{ k }} vss 3f
{%- endfor %}
* start: every op low, every on high; the crossed pair makes stage 0 switch first
.ic {% for k in range(n) %}v(op{{ k }})=0 v(on{{ k }})={{ vdd }} {% endfor %}
* period from op{{ probe }}'s rising crossings {{ skip }} and {{ skip + periods }} ({{ periods }} periods, after {{ skip - 1 }} to settle: the
* period still lengthens over the first periods at the slow codes), its falling ones likewise (both edge
* directions), and an early window (rise {{ early }} to {{ early + periods }}) to report how far the period has settled
.meas tran tea when v(op{{ probe }})={{ vdd/2 }} rise={{ early }}
.meas tran teb when v(op{{ probe }})={{ vdd/2 }} rise={{ early + periods }}
.meas tran ta when v(op{{ probe }})={{ vdd/2 }} rise={{ skip }}
.meas tran tb when v(op{{ probe }})={{ vdd/2 }} rise={{ skip + periods }}
.meas tran tfa when v(op{{ probe }})={{ vdd/2 }} fall={{ skip }}
.meas tran tfb when v(op{{ probe }})={{ vdd/2 }} fall={{ skip + periods }}
.control
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
.endc
.end
