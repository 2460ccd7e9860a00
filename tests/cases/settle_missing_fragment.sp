* settling deck that includes a fragment that does not exist
.include benches/settle/supplies.sp
.include benches/settle/reference.sp
