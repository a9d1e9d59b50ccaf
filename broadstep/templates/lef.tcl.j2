units internal

# Magic reports most failed commands and carries on to exit with status 0, so each step is checked here and any
# error ends the run with status 1.
if {[catch {
    # READ
    gds read "{{ gds }}"
    if {[lsearch -exact [cellname list allcells] {{ cell }}] < 0} {
        error "the GDS holds no cell {{ cell }}"
    }
    load {{ cell }}
    select top cell

    # PORTS
    set index 1
    foreach {name direction use} {
{%- for port in ports %}
        {{ port.name }} {{ port.direction }} {{ port.use }}
{%- endfor %}
    } {
        if {[port $name exists] != 1} {
            select clear
            findlabel $name
            select area labels
            set found [lindex [what -list] 1]
            if {[llength $found] == 1 && [lindex $found 0 0] eq $name} {
                port make
            }
        }
        if {[port $name exists] != 1} {
            error "{{ cell }} has no label $name"
        }
        port $name index $index
        port $name class $direction
        port $name use $use
        incr index
    }

    # BOUNDARY
    # Magic grows pwell 0.13 um round every tap, past the implant, so the cell's own extent would come out larger
    # than the GDS. The boundary is set to the GDS bounding box instead.
    box values {{ box }}
    property FIXED_BBOX [box values]

    # ABSTRACT
    # -nomaster leaves nwell and pwell out of the obstructions, because that pwell also sticks out of the boundary.
    lef write {{ cell }} -hide -nomaster
    if {![file exists {{ cell }}.lef]} {
        error "Magic wrote no {{ cell }}.lef"
    }
} message]} {
    puts stderr "lef: $message"
    exit 1
}

quit -noprompt
