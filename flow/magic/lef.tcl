# run as: magic -dnull -noconsole -rcfile MAGICRC flow/magic/lef.tcl, with CELL, CLASS, GDS, CDL and LEF set
set cell $env(CELL)
gds read $env(GDS)
load $cell
select top cell

property LEFclass $env(CLASS)
property LEFsite ibdual_site
property LEFsymmetry "X Y"

# pin directions from the schematic's PININFO line
set directions {}
set file [open $env(CDL)]
foreach line [split [read $file] "\n"] {
    if {[regexp {^\*\.PININFO\s+(.*)$} $line -> pins]} {
        foreach pin $pins {
            lassign [split $pin :] name kind
            dict set directions $name $kind
        }
    }
}
close $file

set port [port first]
while {$port != -1} {
    set name [port $port name]
    if {![dict exists $directions $name]} {
        puts stderr "lef.tcl: port $name of $cell has no PININFO entry"
        exit 1
    }
    switch -- $name {
        VDD {port $port class inout; port $port use power; port $port shape abutment}
        VSS {port $port class inout; port $port use ground; port $port shape abutment}
        default {
            switch -- [dict get $directions $name] {
                I {port $port class input}
                O {port $port class output}
                B {port $port class inout}
            }
            port $port use signal
        }
    }
    set port [port $port next]
}

# -pinonly keeps pins to their labelled Metal1 and puts the rest under OBS
lef write $env(LEF) -pinonly
quit -noprompt
