read_liberty $::env(BRENKA_LIBERTY)
foreach cell [get_lib_cells */*] {
  puts "cell [get_name $cell]"
}
exit
