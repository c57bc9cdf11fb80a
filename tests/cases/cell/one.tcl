# Magic script for tests/rcfile.test: the technology, then pn_inv4 into $env(SNMDL_TEST_OUT)
puts "TECH [tech name]"
snmdl::cell pn_inv -drains 4 -out $env(SNMDL_TEST_OUT)
exit 0
