/work/wt-mon/target/release/deps/num_derive-d6ceb44aaad7ff82.d: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/num-derive-0.3.3/src/lib.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/num-derive-0.3.3/src/test.rs

/work/wt-mon/target/release/deps/libnum_derive-d6ceb44aaad7ff82.so: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/num-derive-0.3.3/src/lib.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/num-derive-0.3.3/src/test.rs

/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/num-derive-0.3.3/src/lib.rs:
/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/num-derive-0.3.3/src/test.rs:
