#!/bin/sh
# Stands in for a worker that answers a job with a line that is not a result.
read job
echo "not a result"
