# LEF abstract of lna_top from its GDS, run by make abstract in Magic with the kit's magicrc

# direction and use of each port
set classes {
    g_p {input analog}  g_n {input analog}  s_p {inout analog}  s_n {inout analog}
    x_p {inout analog}  x_n {inout analog}  out_p {output analog}  out_n {output analog}
    b0 {input signal}  b1 {input signal}  b2 {input signal}  b3 {input signal}  b4 {input signal}
    en {input signal}  ibias {input analog}  vdd {inout power}  vss {inout ground}
}

gds readonly true
gds read $::env(GDS)
if {[cellname list exists lna_top] eq 0} { error "no cell lna_top in $::env(GDS)" }
load lna_top
select top cell

# Labels read from GDS are not ports until made so, and a port without class and use
# would be written without DIRECTION and USE.
port makeall
foreach {name class} $classes {
    port $name class [lindex $class 0]
    port $name use [lindex $class 1]
}
lef write $::env(LEF)
quit -noprompt
