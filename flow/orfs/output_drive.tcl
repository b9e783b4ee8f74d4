# Output drive

# Check that every gate on D is an X4 cell, and keep the resizer away from it
set block [ord::get_db_block]
foreach bterm [$block getBTerms] {
  if { [$bterm getIoType] != "OUTPUT" } {
    continue
  }
  set drivers 0
  foreach iterm [[$bterm getNet] getITerms] {
    if { ![$iterm isOutputSignal] } {
      continue
    }
    set inst [$iterm getInst]
    set master [[$inst getMaster] getName]
    if { ![regexp {_4$} $master] } {
      error "output_drive: [$bterm getName] is driven by $master, not an X4 cell"
    }
    set_dont_touch [get_cells [$inst getName]]
    puts "output_drive: [$bterm getName] driven by [$inst getName] ($master)"
    incr drivers
  }
  if { $drivers != 1 } {
    error "output_drive: [$bterm getName] has $drivers drivers"
  }
}
