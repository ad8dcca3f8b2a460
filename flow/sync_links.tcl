# Each synchroniser's first flop must drive its second one directly. Hold repair
# would otherwise meet the hold margin with a delay cell in between, which takes
# resolution time from the first flop.
proc sync_links { block } {
  set links {}
  foreach inst [$block getInsts] {
    # the database escapes the brackets of flop names
    set name [string map {\\ ""} [$inst getName]]
    if {![regexp {^(.*)\.stage\[0\]} $name -> prefix]} {
      continue
    }
    set q [$inst findITerm Q]
    if {$q eq "NULL"} {
      continue
    }
    lappend links [list $prefix $q]
  }
  if {[llength $links] < 2} {
    error "found [llength $links] synchroniser flops, expected at least two"
  }
  return $links
}

proc keep_sync_links { block } {
  foreach link [sync_links $block] {
    [[lindex $link 1] getNet] setDoNotTouch 1
  }
}

# cells on each link, loads other than the second flop's D
proc count_sync_link_cells { block } {
  set cells 0
  foreach link [sync_links $block] {
    lassign $link prefix q
    set net [$q getNet]
    set loads {}
    foreach iterm [$net getITerms] {
      if {$iterm ne $q} {
        set load [string map {\\ ""} [[$iterm getInst] getName]]
        lappend loads "$load/[[$iterm getMTerm] getName]"
      }
    }
    set second [lindex $loads 0]
    set expected [string match "$prefix.stage\\\[1\\\]*/D" $second]
    if {[llength $loads] != 1 || !$expected} {
      puts "# [$net getName] drives $loads"
      incr cells [llength $loads]
      if {$expected} {
        incr cells -1
      }
    }
  }
  return $cells
}
