#!/bin/sh
# stands in for ngspice: notes its start, waits for the test's go file (a bounded count of polls), prints the answer
echo "$PWD" >> "${PORTAGE_STANDIN_STARTED:-/dev/null}"
polls=0
while [ ! -e "${PORTAGE_STANDIN_GO:-/}" ] && [ "$polls" -lt 3000 ]; do
    sleep 0.01
    polls=$((polls + 1))
done
if [ -n "$PORTAGE_STANDIN_ANSWER" ]; then
    cat "$PORTAGE_STANDIN_ANSWER"
fi
