# The Liberty value guard sourced by the OpenSTA scripts (flows/sta_tadl.tcl,
# flows/block/sta.tcl) before read_liberty: OpenSTA takes "nan" (and other
# text strtod reads) in a table for a number without a word, so
# lib_values_check PATH stops the run (exit 1, one "Error:" line) on a
# table value that is not a decimal number, a Liberty with no table values,
# or one it cannot read.
proc lib_values_check {path} {
  if {[catch {open $path} f]} { puts "Error: cannot read Liberty $path"; exit 1 }
  set text [read $f]; close $f
  set n 0
  foreach {all body} [regexp -all -inline {values\s*\(([^;]*)\);} $text] {
    foreach tok [regexp -all -inline {[^\s",\\]+} $body] {
      if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $tok]} {
        regsub -all {[\s\\]+} [string range $body 0 80] " " shown
        puts "Error: Liberty $path: table value '$tok' is not a number (values ($shown ...)"; exit 1
      }
      incr n
    }
  }
  if {$n == 0} { puts "Error: Liberty $path: no table values"; exit 1 }
}
