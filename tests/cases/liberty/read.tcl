# read one written library and list its cells
read_liberty $env(LIBERTY)
foreach cell [get_lib_cells */*] {
  puts "cell [get_full_name $cell]"
}
