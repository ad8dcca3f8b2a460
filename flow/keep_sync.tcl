source [file join [file dirname [info script]] sync_links.tcl]
keep_sync_links [ord::get_db_block]
