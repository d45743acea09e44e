#!/bin/sh
# A stand-in for sta: prints the saved report below its comment line, then UTSENS_FAKE_LINE, and exits with UTSENS_FAKE_EXIT.
tail -n +2 "$UTSENS_FAKE_REPORT"
if [ -n "$UTSENS_FAKE_LINE" ]; then
    echo "$UTSENS_FAKE_LINE"
fi
sleep "${UTSENS_FAKE_SLEEP:-0}"
exit "${UTSENS_FAKE_EXIT:-0}"
