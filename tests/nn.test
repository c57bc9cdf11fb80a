# snmdl::nn: checks, names and template values of nn_buf, without Magic
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl library.tcl]
snmdl::library::load

# the defaults with some options set, as snmdl::cell passes them
proc params {args} {
    set params [snmdl::nn::buf_defaults]
    foreach {option value} $args {
        dict set params [string range $option 1 end] $value
    }
    return $params
}

# options just past each limit, off the grid, or not a number
set refused {
    {-drains 0}            {-drains must be an integer from 1 to 8, not '0'}
    {-drains 9}            {-drains must be an integer from 1 to 8, not '9'}
    {-drains two}          {-drains must be an integer from 1 to 8, not 'two'}
    {-drains 2.0}          {-drains must be an integer from 1 to 8, not '2.0'}
    {-driver_w 0.295}      {-driver_w must be a number from 0.3 to 4, not '0.295'}
    {-driver_w 4.005}      {-driver_w must be a number from 0.3 to 4, not '4.005'}
    {-driver_w 0.652}      {-driver_w 0.652 is off the 5 nm grid}
    {-driver_w wide}       {-driver_w must be a number from 0.3 to 4, not 'wide'}
    {-driver_l 0.125}      {-driver_l must be a number from 0.13 to 0.3, not '0.125'}
    {-driver_l 0.305}      {-driver_l must be a number from 0.13 to 0.3, not '0.305'}
    {-driver_l 0.132}      {-driver_l 0.132 is off the 5 nm grid}
    {-driver_l {}}         {-driver_l must be a number from 0.13 to 0.3, not ''}
    {-injector_w 0.295}    {-injector_w must be a number from 0.3 to 4, not '0.295'}
    {-injector_w 4.005}    {-injector_w must be a number from 0.3 to 4, not '4.005'}
    {-injector_w 0.302}    {-injector_w 0.302 is off the 5 nm grid}
    {-injector_w 1e}       {-injector_w must be a number from 0.3 to 4, not '1e'}
    {-injector_l 0.125}    {-injector_l must be a number from 0.13 to 1.0, not '0.125'}
    {-injector_l 1.005}    {-injector_l must be a number from 0.13 to 1.0, not '1.005'}
    {-injector_l 0.252}    {-injector_l 0.252 is off the 5 nm grid}
    {-injector_l long}     {-injector_l must be a number from 0.13 to 1.0, not 'long'}
    {-injector_w 3.13}     {an injector of 3.13 um does not split into equal fingers of 0.3 to 0.79 um on the 5 nm grid}
}

foreach {options message} $refused {
    test nn-1.[join $options {}] "buf_check refuses $options" -body {
        snmdl::nn::buf_check [params {*}$options]
    } -returnCodes error -result "nn_buf: $message"
}

# the ends of every range are accepted
foreach options {
    {} {-drains 1} {-drains 8} {-driver_w 0.3} {-driver_w 4} {-driver_l 0.13} {-driver_l 0.3}
    {-injector_w 0.3} {-injector_w 4.0} {-injector_l 0.13} {-injector_l 1.0}
} {
    test nn-2.[join $options {}] "buf_check accepts $options" -body {
        snmdl::nn::buf_check [params {*}$options]
        set accepted 1
    } -result 1
}

# library name and variant tags
foreach {options name} {
    {}                                      nn_buf
    {-drains 2 -driver_w 0.800}             nn_buf
    {-drains 3}                             nn_buf_d3
    {-driver_w 0.6}                         nn_buf_w0p6
    {-driver_l 0.3}                         nn_buf_l0p3
    {-injector_w 0.6}                       nn_buf_i0p6x0p2
    {-injector_l 0.5}                       nn_buf_i2p04x0p5
    {-drains 8 -driver_w 4 -driver_l 0.3 -injector_w 4 -injector_l 1.0} nn_buf_d8_w4_l0p3_i4x1
    {-drains 3 -name nn_fast}               nn_fast
} {
    test nn-3.[join $options {}] "buf_name of {$options}" -body {
        snmdl::nn::buf_name [params {*}$options]
    } -result $name
}

# views
test nn-4.1 {buf_views of the library cell} -body {
    snmdl::nn::buf_views [params]
} -result {ports {A nin VBN bias Y0 nout Y1 nout VDD power VSS ground} functions {Y0 !A Y1 !A} weakest {A 1} injector_w 2.04 injector_l 0.2 driver_w 0.8 driver_l 0.13}

test nn-4.2 {buf_views passes the given widths, one output a drain} -body {
    set views [snmdl::nn::buf_views [params -drains 3 -driver_w 1.2 -driver_l 0.2 -injector_w 0.6 -injector_l 0.5]]
    lmap key {functions driver_w driver_l injector_w injector_l} {dict get $views $key}
} -result {{Y0 !A Y1 !A Y2 !A} 1.2 0.2 0.6 0.5}

# injector fingers: count and width in 5 nm units
foreach {width fingers} {0.3 {1 60} 0.79 {1 158} 0.8 {2 80} 1.8 {3 120} 4.0 {8 100}} {
    test nn-5.$width "an injector of $width um folds into [lindex $fingers 0]" -body {
        snmdl::nn::injector_fingers $width
    } -result $fingers
}

cleanupTests
