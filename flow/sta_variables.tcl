set ::sta_preset_clear_arcs_enabled 1
set ::sta_recovery_removal_checks_enabled 1
