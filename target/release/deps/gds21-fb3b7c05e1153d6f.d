/work/wt-mon/target/release/deps/gds21-fb3b7c05e1153d6f.d: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/gds21-0.2.0/src/lib.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/gds21-0.2.0/src/read.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/gds21-0.2.0/src/write.rs

/work/wt-mon/target/release/deps/libgds21-fb3b7c05e1153d6f.rlib: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/gds21-0.2.0/src/lib.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/gds21-0.2.0/src/read.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/gds21-0.2.0/src/write.rs

/work/wt-mon/target/release/deps/libgds21-fb3b7c05e1153d6f.rmeta: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/gds21-0.2.0/src/lib.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/gds21-0.2.0/src/read.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/gds21-0.2.0/src/write.rs

/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/gds21-0.2.0/src/lib.rs:
/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/gds21-0.2.0/src/read.rs:
/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/gds21-0.2.0/src/write.rs:
