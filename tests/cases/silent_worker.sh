#!/bin/sh
# Stands in for a worker that takes jobs and never answers.
exec sleep 60
