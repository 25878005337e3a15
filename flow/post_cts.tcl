# Timing repair after the clock tree

# Clock the comparator clock's gate from the leaf of its enable register, through a buffer
# The tree builder gives the gate a tree of its own from the root, where the clock arrives about
# 1.3 ns before the registers see it at the slow corner. The comparator would then fire that much
# sooner after the DAC's trial, so the gate takes the clock where its enable register does. Taken
# straight from the leaf, clk_cmp still left only 0.27 ns after the registers' clock at the slow
# corner, short of the 0.5 ns that the loop budget gives the DAC, so a buf_1 delays it.
set block [ord::get_db_block]
set enable [$block findInst {comparing$_DFF_PN0_}]
if {$enable eq "NULL"} { error "no comparing register" }
set leaf [[$enable findITerm CLK] getNet]

proc driver_of {net} {
  foreach iterm [$net getITerms] { if {[$iterm isOutputSignal]} { return [$iterm getInst] } }
  return NULL
}

proc inputs_of {inst} {
  set found {}
  foreach iterm [$inst getITerms] { if {[$iterm isInputSignal]} { lappend found $iterm } }
  return $found
}

# walk back from the clk_cmp port through buffers to the gate
set gate [driver_of [[$block findBTerm clk_cmp] getNet]]
while {$gate ne "NULL" && [llength [inputs_of $gate]] == 1} {
  set gate [driver_of [[lindex [inputs_of $gate] 0] getNet]]
}
if {$gate eq "NULL"} { error "no gate drives clk_cmp" }
set moved 0
foreach iterm [$gate getITerms] {
  if {![$iterm isInputSignal]} continue
  set net [$iterm getNet]
  if {[$net getSigType] ne "CLOCK" || $net eq $leaf} continue
  puts "comparator clock gate [$gate getName] ([[$gate getMaster] getName]): [[$iterm getMTerm] getName] moves from [$net getName] to [$leaf getName] through a buf_1"
  $iterm disconnect
  set delay [odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hd__buf_1] comparator_clock_delay]
  $delay setLocation {*}[$gate getLocation]
  $delay setPlacementStatus PLACED
  set delayed [odb::dbNet_create $block comparator_clock_delayed]
  $delayed setSigType CLOCK
  [$delay findITerm A] connect $leaf
  [$delay findITerm X] connect $delayed
  $iterm connect $delayed
  incr moved

  # remove the gate's own tree, which now drives nothing
  while {[set source [driver_of $net]] ne "NULL" && [llength [$net getITerms]] == 1} {
    set upstream [[lindex [inputs_of $source] 0] getNet]
    odb::dbInst_destroy $source
    odb::dbNet_destroy $net
    set net $upstream
  }
}
if {$moved != 1} { error "the clk_cmp gate has $moved clock inputs off its enable's leaf" }
global_connect

# Read the constraints again so that port budgets follow the built tree, and estimate the wires
# again after the change above
set ::clock_tree_built 1
read_sdc $::env(OVECAL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
