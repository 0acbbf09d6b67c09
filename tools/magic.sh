#!/bin/sh
#------------------------------------------------------------------------------
# magic.sh    Batch Magic with the kit's start-up file
#------------------------------------------------------------------------------
exec magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$@" </dev/null
