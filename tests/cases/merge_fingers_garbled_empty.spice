* ==============================================================================
* merge_fingers_garbled_empty.spice : no lines but the banner
* ==============================================================================

