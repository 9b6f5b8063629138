#!/bin/sh
# stands in for ngspice: prints the test's answer file and exits with the test's status
if [ -n "$PORTAGE_STANDIN_ANSWER" ]; then
    cat "$PORTAGE_STANDIN_ANSWER"
fi
exit "${PORTAGE_STANDIN_STATUS:-0}"
