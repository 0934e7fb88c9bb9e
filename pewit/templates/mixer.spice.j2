* Double-balanced npn13G2 mixer with current bleeding
* Rendered by pewit/netlist.py from {{ source }}. Do not edit.
{%- macro npn(name, c, b, e, device) %}
{%- for unit in range(device.units) %}
x{{ name }}_{{ unit + 1 }} {{ c }} {{ b }} {{ e }} gnd npn13G2 Nx={{ device.nx }}
{%- endfor %}
{%- endmacro %}
{%- macro res(name, a, b, part) %}
{%- for segment in range(part.segments) %}
{%- set left = a if loop.first else name ~ "_" ~ segment %}
{%- set right = b if loop.last else name ~ "_" ~ (segment + 1) %}
x{{ name }}{{ "_" ~ (segment + 1) if part.segments > 1 }} {{ left }} {{ right }} gnd {{ part.model }} w={{ um(part.w) }} l={{ um(part.l) }}
{%- endfor %}
{%- endmacro %}
{%- macro cap(name, plus, minus, part) %}
x{{ name }} {{ plus }} {{ minus }} cap_cmim w={{ um(part.side) }} l={{ um(part.side) }}
{%- endmacro %}

.subckt mixer rf_p rf_n lo_p lo_n if_p if_n vcc gnd

* Transconductor pair
{{- npn("q1", "c1", "b1", "e1", m.q_rf) }}
{{- npn("q2", "c2", "b2", "e2", m.q_rf) }}

* Emitter degeneration and bridge
{{- res("re1", "e1", "x1", m.re) }}
{{- res("re2", "e2", "x2", m.re) }}
{{- cap("ce", "x1", "x2", m.ce) }}

* Tail sinks
xmt1 x1 g s1 gnd sg13_hv_nmos w={{ um(m.sink.w) }} l={{ um(m.sink.l) }} ng={{ m.sink.ng }}
xmt2 x2 g s2 gnd sg13_hv_nmos w={{ um(m.sink.w) }} l={{ um(m.sink.l) }} ng={{ m.sink.ng }}
{{- res("rs1", "s1", "gnd", m.rs) }}
{{- res("rs2", "s2", "gnd", m.rs) }}

* Mirror reference
xmr g g sr gnd sg13_hv_nmos w={{ um(m.reference.w) }} l={{ um(m.reference.l) }} ng={{ m.reference.ng }}
{{- res("rsr", "sr", "gnd", m.rsr) }}
{{- res("rref", "vcc", "g", m.rref) }}

* Base bias
{{- res("rbt", "vcc", "nb", m.rb_top) }}
{{- res("rbb", "nb", "gnd", m.rb_bottom) }}
{{- res("rb1", "nb", "b1", m.rb) }}
{{- res("rb2", "nb", "b2", m.rb) }}

* Current bleed
{{- res("rbl1", "vcc", "c1", m.rbl) }}
{{- res("rbl2", "vcc", "c2", m.rbl) }}

* Switching quad
{{- npn("q3", "k_p", "lb_p", "c1", m.q_lo) }}
{{- npn("q4", "k_n", "lb_n", "c1", m.q_lo) }}
{{- npn("q5", "k_n", "lb_p", "c2", m.q_lo) }}
{{- npn("q6", "k_p", "lb_n", "c2", m.q_lo) }}

* Output cascodes and their emitter shunts
{{- npn("q7", "ld_p", "nc", "k_p", m.q_cascode) }}
{{- npn("q8", "ld_n", "nc", "k_n", m.q_cascode) }}
{{- cap("ck1", "k_p", "gnd", m.ck) }}
{{- cap("ck2", "k_n", "gnd", m.ck) }}

* Cascode bias
{{- res("rct", "vcc", "nc", m.rc_top) }}
{{- res("rcb", "nc", "gnd", m.rc_bottom) }}
{{- cap("cc", "nc", "gnd", m.cc) }}

* LO bias
{{- res("rdt", "vcc", "nl", m.rd_top) }}
{{- res("rdb", "nl", "gnd", m.rd_bottom) }}
{{- res("rlo1", "nl", "lb_p", m.rlo) }}
{{- res("rlo2", "nl", "lb_n", m.rlo) }}

* Loads
{{- res("rl1", "vcc", "ld_p", m.rl) }}
{{- res("rl2", "vcc", "ld_n", m.rl) }}

* Sallen-Key low-pass, emitter followers and the IF-pin shunts
{{- res("rfa1", "ld_p", "fa_p", m.rfa) }}
{{- res("rfb1", "fa_p", "fb_p", m.rfb) }}
{{- cap("cfa1", "fa_p", "if_p", m.cfa) }}
{{- cap("cfb1", "fb_p", "gnd", m.cfb) }}
{{- npn("q9", "nf", "fb_p", "if_p", m.q_follower) }}
{{- res("rfe1", "if_p", "gnd", m.rfe) }}
{{- cap("cif1", "if_p", "gnd", m.cif) }}
{{- res("rfa2", "ld_n", "fa_n", m.rfa) }}
{{- res("rfb2", "fa_n", "fb_n", m.rfb) }}
{{- cap("cfa2", "fa_n", "if_n", m.cfa) }}
{{- cap("cfb2", "fb_n", "gnd", m.cfb) }}
{{- npn("q10", "nf", "fb_n", "if_n", m.q_follower) }}
{{- res("rfe2", "if_n", "gnd", m.rfe) }}
{{- cap("cif2", "if_n", "gnd", m.cif) }}
{{- res("rfc", "vcc", "nf", m.rfc) }}

* Coupling
{{- cap("crf1", "rf_p", "b1", m.crf) }}
{{- cap("crf2", "rf_n", "b2", m.crf) }}
{{- cap("clo1", "lo_p", "lb_p", m.clo) }}
{{- cap("clo2", "lo_n", "lb_n", m.clo) }}

.ends mixer
