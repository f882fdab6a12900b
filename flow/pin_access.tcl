# Pin access
# The default search for several access points a pin took about 100 CPU seconds, against 11
# with one, and detailed routing still ends clean. ORFS has no setting for the global
# router's pin access, so we wrap the command. The detailed router gets the same option
# through DETAILED_ROUTE_ARGS.
rename pin_access pin_access_default
proc pin_access { args } {
  pin_access_default -min_access_points 1 {*}$args
}
