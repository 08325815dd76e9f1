# the kit cells that stand in for the interface cells stay, as those would
foreach name {u_lift_en u_lift_s u_conv u_gate u_mux} {
    set inst [[ord::get_db_block] findInst $name]
    if {$inst eq "NULL"} {
        error "amvel floorplan: no instance $name"
    }
    $inst setDoNotTouch 1
}
